* ------------------------------------------------------------------
* dut.inc  loifmixer instance with its bench ports
* ------------------------------------------------------------------
* Sources are 50 ohm halves of a 100 ohm differential port. Amplitudes are
* open-circuit peaks per half: 0 dBm available is 0.4472 V, -30 dBm is
* 14.14 mV. The instance comes first so that every bench draws the same
* mismatch sample for a given seed. The LO and RF run from the start, and
* the analysis window opens after the 20 ns start-up wait, when reset is
* released (reset.inc, or the bench's own reset source).

.param rf_half=0 lo_half=0.4472 lo_start=0 rf_start=0
.param f_rf=5.50G f_lo=5.48G

Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref rst_n clk stop comp
+ sign half m0 m1 m2 m3 m4 loifmixer

* IF loads, 200 fF each
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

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
