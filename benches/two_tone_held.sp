loifmixer two-tone bench, quad gate bias held
* ------------------------------------------------------------------
* two_tone_held.sp  two RF tones with vb_lo held by a source
* ------------------------------------------------------------------
* Diagnostic deck, never a product setting. The blocks of loifmixer.sp are
* wired by hand in the same order, with the core's vb_lo held at vb_hold
* (the mean that the same run without the hold gave) and cm_loop's output
* left on its own node. It shows how much of the third order comes through
* the common-mode loop's answer to the 20 MHz beat of the tones.

.include spice/strongarm.sp
.include spice/trim_dac.sp
.include spice/bias_gen.sp
.include spice/cm_loop.sp
.include spice/tank_coil.sp

.include benches/include/reset.inc

.param tone_half=8m lo_half=0.4472 vb_hold=0.25
.param f_one=5.52G f_two=5.54G f_lo=5.48G

Xbias       vdd 0 iref vb_gm vcm_ref vbn vbp vbc bias_gen
Xcomparator vdd 0 if_p if_n clk stop comp strongarm
Xdac        vdd 0 if_p if_n 0 0 0 0 0 0 0 vbp vbc trim_dac
Xcm         vdd 0 if_p if_n vcm_ref vbn rst_n ota_out cm_loop
Xcore       vdd 0 rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo d_p d_n s_p s_n mixer_core
Xcoil_dp    vdd d_p tank_coil
Xcoil_dn    vdd d_n tank_coil
Xcoil_sp    s_p 0   tank_coil
Xcoil_sn    s_n 0   tank_coil
Xwire_ifp   if_p 0  cparasitic c=15f
Xwire_ifn   if_n 0  cparasitic c=15f
Xwire_clk   clk  0  cparasitic c=10f

* quad gate bias held
Vhold vb_lo 0 {vb_hold}

* IF loads, 200 fF each
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u

* comparator held off, code zero
Vclk  clk  0 0
Vstop stop 0 {vdd}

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

.save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vb_lo)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p
wrdata two_tone.dat v(if_p) v(if_n) v(rf_p) v(rf_n) v(vb_lo)
.endc
.end
