loifmixer model bench, DAC currents at every weight
* ------------------------------------------------------------------
* dac.sp  four DACs with one bias generator, outputs held
* ------------------------------------------------------------------
* Each DAC is its own instance, so each draws its own mismatch. The outputs
* are held at the nominal IF level, 0.44 V below vdd. Sign high injects into
* the n output.

.param code_sign=0 code_half=0 code_mag=0 ac_vdd=0 if_drop=0.44

Vdd   vdd 0 DC {vdd} AC {ac_vdd}
Iref  vdd iref DC 50u
Xbias vdd 0 iref vb_gm vcm_ref vbn vbp vbc bias_gen

* code pins, magnitude bits from code_mag
Vsign sign 0 {vdd * code_sign}
Vhalf half 0 {vdd * code_half}
Vm0   m0   0 {vdd * (floor(code_mag / 1)  - 2 * floor(code_mag / 2))}
Vm1   m1   0 {vdd * (floor(code_mag / 2)  - 2 * floor(code_mag / 4))}
Vm2   m2   0 {vdd * (floor(code_mag / 4)  - 2 * floor(code_mag / 8))}
Vm3   m3   0 {vdd * (floor(code_mag / 8)  - 2 * floor(code_mag / 16))}
Vm4   m4   0 {vdd * (floor(code_mag / 16) - 2 * floor(code_mag / 32))}

Xdac0 vdd 0 out_p0 out_n0 sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Vout_p0 out_p0 vdd DC {-if_drop}
Vout_n0 out_n0 vdd DC {-if_drop}
Xdac1 vdd 0 out_p1 out_n1 sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Vout_p1 out_p1 vdd DC {-if_drop}
Vout_n1 out_n1 vdd DC {-if_drop}
Xdac2 vdd 0 out_p2 out_n2 sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Vout_p2 out_p2 vdd DC {-if_drop}
Vout_n2 out_n2 vdd DC {-if_drop}
Xdac3 vdd 0 out_p3 out_n3 sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Vout_p3 out_p3 vdd DC {-if_drop}
Vout_n3 out_n3 vdd DC {-if_drop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* codes as sign, half, magnitude, one file each in the order of DAC_CODES
alterparam code_sign=0
alterparam code_half=0
alterparam code_mag=0
reset
op
wrdata model_dac_0.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_half=1
reset
op
wrdata model_dac_1.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_sign=1
reset
op
wrdata model_dac_2.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_sign=0
alterparam code_mag=1
reset
op
wrdata model_dac_3.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_sign=1
reset
op
wrdata model_dac_4.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_sign=0
alterparam code_mag=2
reset
op
wrdata model_dac_5.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_mag=4
reset
op
wrdata model_dac_6.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_mag=8
reset
op
wrdata model_dac_7.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_mag=16
reset
op
wrdata model_dac_8.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_mag=31
reset
op
wrdata model_dac_9.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)
alterparam code_sign=1
reset
op
wrdata model_dac_10.dat i(vout_p0) i(vout_n0) i(vout_p1) i(vout_n1) i(vout_p2) i(vout_n2) i(vout_p3) i(vout_n3)

* supply coupling at full code, both signs
alterparam ac_vdd=1
reset
ac lin 1 30MEG 30MEG
let coupling0 = mag(i(vout_p0) - i(vout_n0))
let coupling1 = mag(i(vout_p1) - i(vout_n1))
let coupling2 = mag(i(vout_p2) - i(vout_n2))
let coupling3 = mag(i(vout_p3) - i(vout_n3))
wrdata model_dac_supply_1.dat coupling0 coupling1 coupling2 coupling3
alterparam code_sign=0
reset
ac lin 1 30MEG 30MEG
let coupling0 = mag(i(vout_p0) - i(vout_n0))
let coupling1 = mag(i(vout_p1) - i(vout_n1))
let coupling2 = mag(i(vout_p2) - i(vout_n2))
let coupling3 = mag(i(vout_p3) - i(vout_n3))
wrdata model_dac_supply_0.dat coupling0 coupling1 coupling2 coupling3
.endc
.end
