loifmixer calibration bench, planted offsets of +38 mV and -38 mV
* ------------------------------------------------------------------
* cal_offset.sp  two offset searches near the ends of the range
* ------------------------------------------------------------------
* Same start-up as cal.sp. A bench current into if_p plants the offset,
* sized from R_IF (690 ohm, the load in parallel with the switch output
* resistance). R_IF moves with the corner, so the offset actually planted
* is the one read before release.
* Both searches run in one transient at the times in timing.inc. After the
* first, reset is asserted again (code zero) and the plant is reversed,
* and the second release waits the start-up time and keeps the clock phase
* of the first.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/timing.inc

.param lo_start={cal_valid} rf_half=0
.param r_if=690 plant_offset=38m
.param plant={plant_offset / r_if}

* power-up
Vdd  vdd 0    PWL(0 0 1n 0 {cal_valid} {vdd})
Iref vdd iref PWL(0 0 1n 0 {cal_valid} 50u)

* planted offset, 55 uA each way
Iplant 0 if_p PWL(0 {plant} {cal_switch} {plant} {cal_switch + 50p} {-plant})

* clock, 50 MHz
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p {clock_period / 2 - 50p} {clock_period})
Rclk clk_src clk 50

* reset, released for each search
Vrst rst_src 0 PWL(0 0 {cal_release_plus} 0 {cal_release_plus + 50p} {vdd}
+ {cal_switch} {vdd} {cal_switch + 50p} 0
+ {cal_release_minus} 0 {cal_release_minus + 50p} {vdd})
Rrst rst_src rst_n 50

* search logic, as in sar.inc
Acapture [clk rst_n comp] [clk_d rst_d comp_d] sar_in
Asearch  [clk_d rst_d comp_d] [done_d sign_d half_d m4_d m3_d m2_d m1_d m0_d] sar
Adrive   [done_d sign_d half_d m4_d m3_d m2_d m1_d m0_d] [stop sign half m4 m3 m2 m1 m0] sar_out

.model sar_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model sar     d_cosim simulation="$ROOT/build/cosim/offset_sar.so" delay=10p

.save v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 10p $&cal_stop 0 10p
wrdata cal_offset.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)
.endc
.end
