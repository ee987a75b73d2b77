* ------------------------------------------------------------------
* dut_iq.inc  loifmixer_iq instance with its bench ports
* ------------------------------------------------------------------
* As dut.inc for the pair: 50 ohm halves of 100 ohm differential ports,
* open-circuit peaks per half (0 dBm available is 0.4472 V, -30 dBm is
* 14.14 mV), 200 fF on each IF node. The RF port is shared by both
* channels. The LO enters the polyphase, and the LO path's reference
* current comes from the bench. The instance comes first so that every
* bench draws the same mismatch sample for a given seed.

.param rf_half=0 lo_half=0.4472 lo_start=0 rf_start=0
.param f_rf=5.50G f_lo=5.48G

Xdut vdd 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref irefl rst_n clk
+ stopi stopq compi compq signi halfi mi0 mi1 mi2 mi3 mi4
+ signq halfq mq0 mq1 mq2 mq3 mq4 loifmixer_iq

* IF loads, 200 fF each
Xload_ip ifi_p 0 cap_cmim w=11.5u l=11.5u
Xload_in ifi_n 0 cap_cmim w=11.5u l=11.5u
Xload_qp ifq_p 0 cap_cmim w=11.5u l=11.5u
Xload_qn ifq_n 0 cap_cmim w=11.5u l=11.5u

* RF port
Vrf_p rf_src_p 0 SIN(0 {rf_half}  {f_rf} {rf_start})
Vrf_n rf_src_n 0 SIN(0 {-rf_half} {f_rf} {rf_start})
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* LO port
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo} {lo_start})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo} {lo_start})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50
