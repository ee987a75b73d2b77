# ------------------------------------------------------------------
# constraint.sdc  offset_sar timing at 50 MHz
# ------------------------------------------------------------------
current_design offset_sar

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports comp]

# each output drives the DAC's own input inverter
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------
# Comparator input
# ------------------------------------------------------------------
# The StrongARM comparator and its latch resolve within 3 ns of the rising
# edge, and every register takes comp on the following falling edge, so the
# setup check runs over the half period.
set_input_delay -clock clk -max 3.0 [get_ports comp]
set_input_delay -clock clk -min 0.1 [get_ports comp]

# ------------------------------------------------------------------
# DAC outputs
# ------------------------------------------------------------------
# The registers launch on the falling edge and the trim DAC must settle
# before the comparator fires on the next rising edge. Reserving 8 ns of
# the 10 ns half period for the DAC leaves 2 ns for the clock tree,
# clock-to-output and the wire.
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------
# rst_n comes from the power-on logic with no relation to clk. Its arrival
# at every clear pin is bounded to half a period instead of being checked
# against an edge, and the hold side is dropped because the release can
# fall anywhere in the cycle.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10.0
set_false_path -hold -from [get_ports rst_n]
