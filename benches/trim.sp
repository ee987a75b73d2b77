loifmixer trim bench, DAC span, headroom and full-code supply rejection
* ------------------------------------------------------------------
* trim.sp  codes 0, +31 and -31 as pins, LO and supply tone on
* ------------------------------------------------------------------
* A positive code injects into if_n. The second DAC and its own bias
* generator are a compliance fixture: its if_n output is swept at code +31
* to find the highest IF voltage at which its current is still within 1% of
* the current at the nominal IF level.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param rf_half=14.142m
.param code_sign=0 code_half=0 code_mag=0
.param if_drop=0.44

* supply with a 10 mV, 30 MHz tone
Vdd  vdd 0 SIN({vdd} 10m 30MEG)
Iref vdd iref DC 50u

* comparator held off
Vclk  clk  0 0
Vstop stop 0 {vdd}

* code pins
Vsign sign 0 {vdd * code_sign}
Vhalf half 0 {vdd * code_half}
Vm4   m4   0 {vdd * code_mag}
Vm3   m3   0 {vdd * code_mag}
Vm2   m2   0 {vdd * code_mag}
Vm1   m1   0 {vdd * code_mag}
Vm0   m0   0 {vdd * code_mag}

* compliance fixture
Xbias_fix vdd 0 iref_fix vb_gm_fix vcm_ref_fix vbn_fix vbp_fix vbc_fix bias_gen
Xdac_fix  vdd 0 fix_p fix_n sign half m0 m1 m2 m3 m4 vbp_fix vbc_fix trim_dac
Iref_fix  vdd iref_fix DC 50u
Vfix_p    fix_p 0 {vdd - if_drop}
Vforce    fix_n 0 {vdd - if_drop}

.save v(if_p) v(if_n) v(vdd) v(fix_p) i(vforce)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

alterparam code_sign=1
alterparam code_half=1
alterparam code_mag=1
reset
dc Vforce 0.3 1.32 2m
wrdata trim_compliance.dat i(vforce) v(fix_p)

tran 10p 120n 0 10p
wrdata trim_plus.dat v(if_p) v(if_n) v(vdd)

alterparam code_sign=0
reset
tran 10p 120n 0 10p
wrdata trim_minus.dat v(if_p) v(if_n) v(vdd)

alterparam code_half=0
alterparam code_mag=0
reset
tran 10p 120n 0 10p
wrdata trim_zero.dat v(if_p) v(if_n) v(vdd)
.endc
.end
