loifmixer model bench, two-tone test current at the transconductor drains
* ------------------------------------------------------------------
* quad_two_tone.sp  third order of the quad side, LO running
* ------------------------------------------------------------------
* The test current carries the two-tone record's tones, so the quad's mean
* current follows their 20 MHz beat through the coils, the load and the
* common-mode loop as it does with RF at the pins. The bench sets test_half
* to the drain current that the transconductor delivers at the level used.

.include benches/model/circuit.inc
.include benches/include/reset.inc

.param f_one=5.52G f_two=5.54G f_lo=5.48G lo_half=0.4472 test_half=0.1m

Vdd   vdd 0 {vdd}
Vrf_p rf_src_p 0 0
Vrf_n rf_src_n 0 0
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo})

* test current, into d_p and out of d_n
Ione_p 0 xdut.xchannel.d_p SIN(0 {test_half} {f_one})
Itwo_p 0 xdut.xchannel.d_p SIN(0 {test_half} {f_two})
Ione_n xdut.xchannel.d_n 0 SIN(0 {test_half} {f_one})
Itwo_n xdut.xchannel.d_n 0 SIN(0 {test_half} {f_two})

.save v(if_p) v(if_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p
wrdata model_quad.dat v(if_p) v(if_n)
.endc
.end
