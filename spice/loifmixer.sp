* ------------------------------------------------------------------
* loifmixer.sp  top level, bias generator and one channel
* ------------------------------------------------------------------
* The bias generator comes first, as in the I/Q pair, so the channel's
* blocks draw their mismatch in the same order in both tops.

.include spice/mixer_channel.sp

.subckt loifmixer vdd vss rf_p rf_n lo_p lo_n if_p if_n iref rst_n clk stop comp
+ sign half m0 m1 m2 m3 m4

Xbias    vdd vss iref vb_gm vcm_ref vbn vbp vbc bias_gen
Xchannel vdd vss rf_p rf_n lo_p lo_n if_p if_n vb_gm vcm_ref vbn vbp vbc
+        rst_n clk stop comp sign half m0 m1 m2 m3 m4 mixer_channel
.ends loifmixer
