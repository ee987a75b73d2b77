* ------------------------------------------------------------------
* sar_iq.inc  both offset searches in d_cosim on one clock
* ------------------------------------------------------------------
* Both searches run in one d_cosim instance of the pair's own library
* (rtl/offset_sar_iq_cosim.sv gives the reason). Bridges switch at half the
* supply and every delay is set, because XSPICE defaults to 1 ns.

* clock, 50 MHz
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Rclk clk_src clk 50

* search logic
Acapture [clk rst_n compi compq] [clk_d rst_d compi_d compq_d] sar_in
Asearch  [clk_d rst_d compi_d compq_d]
+        [stopi_d signi_d halfi_d mi4_d mi3_d mi2_d mi1_d mi0_d
+         stopq_d signq_d halfq_d mq4_d mq3_d mq2_d mq1_d mq0_d] sar_iq

* channel I
Adrive_i [stopi_d signi_d halfi_d mi4_d mi3_d mi2_d mi1_d mi0_d]
+        [stopi signi halfi mi4 mi3 mi2 mi1 mi0] sar_out

* channel Q
Adrive_q [stopq_d signq_d halfq_d mq4_d mq3_d mq2_d mq1_d mq0_d]
+        [stopq signq halfq mq4 mq3 mq2 mq1 mq0] sar_out

.model sar_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model sar_iq  d_cosim simulation="$ROOT/build/cosim/offset_sar_iq.so" delay=10p
