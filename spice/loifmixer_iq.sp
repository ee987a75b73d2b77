* ------------------------------------------------------------------
* loifmixer_iq.sp  top level of the I/Q pair
* ------------------------------------------------------------------
* One bias generator serves both channels, so both transconductors take
* their current from one replica and one mirror chain. The LO path
* (polyphase and buffer) drives channel I from ph0 and ph180 and channel Q
* from ph90 and ph270; lq_p lags li_p by 90 degrees. Each channel holds
* its own comparator, DAC, common-mode loop, core and coils, and trims its
* own offset. The LO buffer takes its own 50 uA reference on irefl.
*
* Instance order is fixed: the bias generator and channel I come first,
* as in loifmixer.sp, so channel I draws the single channel's mismatch for
* the same seed, and the LO path comes last.

.include spice/mixer_channel.sp

.subckt loifmixer_iq vdd vss rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref irefl
+ rst_n clk stopi stopq compi compq signi halfi mi0 mi1 mi2 mi3 mi4
+ signq halfq mq0 mq1 mq2 mq3 mq4

Xbias    vdd vss iref vb_gm vcm_ref vbn vbp vbc bias_gen

Xchan_i  vdd vss rf_p rf_n li_p li_n ifi_p ifi_n vb_gm vcm_ref vbn vbp vbc
+        rst_n clk stopi compi signi halfi mi0 mi1 mi2 mi3 mi4 mixer_channel
Xchan_q  vdd vss rf_p rf_n lq_p lq_n ifq_p ifq_n vb_gm vcm_ref vbn vbp vbc
+        rst_n clk stopq compq signq halfq mq0 mq1 mq2 mq3 mq4 mixer_channel

Xpoly    lo_p lo_n ph0 ph90 ph180 ph270 vss lo_polyphase
Xbuffer  vdd vss irefl ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n lo_buffer

.ends loifmixer_iq
