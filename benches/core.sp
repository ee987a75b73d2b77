loifmixer core bench, conversion gain at code zero
* ------------------------------------------------------------------
* core.sp  whole circuit at code zero, comparator stopped
* ------------------------------------------------------------------
* The analog configuration lists mixer_core alone, so this deck brings in
* the neighbouring blocks as schematics itself.

.include spice/strongarm.sp
.include spice/trim_dac.sp
.include spice/bias_gen.sp
.include spice/cm_loop.sp
.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param rf_half=14.142m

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

.save v(if_p) v(if_n) v(rf_p) v(rf_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p
wrdata core.dat v(if_p) v(if_n) v(rf_p) v(rf_n)
.endc
.end
