loifmixer two-tone bench, IM3 at code zero
* ------------------------------------------------------------------
* two_tone.sp  two RF tones, comparator stopped
* ------------------------------------------------------------------
* The analog configuration lists mixer_core alone, so the deck brings in
* the neighbouring blocks as schematics itself. Tones at 5.52 and 5.54 GHz
* with the LO at 5.48 GHz put the IF tones at 40 and 60 MHz and the
* third-order products at 20 and 80 MHz, so the 100 ns window holds whole
* periods of every product. The window opens after the 20 ns start-up
* wait of the common-mode loop.

.include spice/strongarm.sp
.include spice/trim_dac.sp
.include spice/bias_gen.sp
.include spice/cm_loop.sp
.include spice/tank_coil.sp
.include spice/loifmixer.sp

.include benches/include/reset.inc

.param tone_half=8m lo_half=0.4472
.param f_one=5.52G f_two=5.54G f_lo=5.48G

Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref rst_n clk stop comp
+ sign half m0 m1 m2 m3 m4 loifmixer

* IF loads, 200 fF each
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u

* comparator held off, code zero
Vclk  clk  0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0

* RF port, two tones in series in each 50 ohm half
Vone_p rf_mid_p 0        SIN(0 {tone_half}  {f_one})
Vtwo_p rf_src_p rf_mid_p SIN(0 {tone_half}  {f_two})
Vone_n rf_mid_n 0        SIN(0 {-tone_half} {f_one})
Vtwo_n rf_src_n rf_mid_n SIN(0 {-tone_half} {f_two})
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* LO port
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

.save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xchannel.vb_lo)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p
wrdata two_tone.dat v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.xchannel.vb_lo)
.endc
.end
