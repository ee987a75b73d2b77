* ------------------------------------------------------------------
* sar.inc  offset search in d_cosim and its clock
* ------------------------------------------------------------------
* The search logic runs as its Verilator library. Bridges switch at half the
* supply and every delay is set, because XSPICE defaults to 1 ns.

* clock, 50 MHz
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Rclk clk_src clk 50

* search logic
Acapture [clk rst_n comp] [clk_d rst_d comp_d] sar_in
Asearch  [clk_d rst_d comp_d] [done_d sign_d half_d m4_d m3_d m2_d m1_d m0_d] sar
Adrive   [done_d sign_d half_d m4_d m3_d m2_d m1_d m0_d] [stop sign half m4 m3 m2 m1 m0] sar_out

.model sar_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model sar     d_cosim simulation="$ROOT/build/cosim/offset_sar.so" delay=10p
