loifmixer trim bench, DAC span, headroom and full-code supply rejection
* ------------------------------------------------------------------
* trim.sp  codes +31, -31 and 0 in one run, LO and supply tone on
* ------------------------------------------------------------------
* A positive code injects into if_n. The code pins start at +31, so the
* operating point is taken there, then step to -31 (the sign alone, so the
* common mode stays put) and last to 0. Each step leaves a settling gap
* before the next 100 ns window, at the times in timing.inc.
* The second DAC and its own bias generator are a compliance fixture: its
* if_n output is swept at code +31 to find the highest IF voltage at which
* its current is still within 1% of the current at the nominal IF level.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/timing.inc

.param rf_half=14.142m rf_start={rf_at}
.param if_drop=0.44

* supply with a 10 mV, 30 MHz tone
Vdd  vdd 0 SIN({vdd} 10m 30MEG)
Iref vdd iref DC 50u

* comparator held off
Vclk  clk  0 0
Vstop stop 0 {vdd}

* code pins, +31 then -31 then 0
Vsign sign 0 PWL(0 {vdd} {trim_minus_at} {vdd} {trim_minus_at + 50p} 0)
Vhalf half 0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)
Vm4   m4   0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)
Vm3   m3   0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)
Vm2   m2   0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)
Vm1   m1   0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)
Vm0   m0   0 PWL(0 {vdd} {trim_zero_at}  {vdd} {trim_zero_at + 50p}  0)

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

* the pins sit at +31 for the sweep, their value at time 0
dc Vforce 0.3 1.32 2m
wrdata trim_compliance.dat i(vforce) v(fix_p)

tran 10p $&trim_stop 0 10p
wrdata trim.dat v(if_p) v(if_n) v(vdd)
.endc
.end
