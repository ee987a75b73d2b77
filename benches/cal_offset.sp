loifmixer calibration bench, planted offsets of +38 mV and -38 mV
* ------------------------------------------------------------------
* cal_offset.sp  offset search near the ends of its range
* ------------------------------------------------------------------
* Same start-up as cal.sp. A bench current into if_p plants the offset,
* sized from R_IF (690 ohm, the load in parallel with the switch output
* resistance). R_IF moves with the corner, so the offset actually planted
* is the one read before release.
* Both signs run in one session because alterparam and reset keep the
* mismatch sample.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/sar.inc

.param t_valid=3n t_hold=20n
.param t_release={t_valid + t_hold} lo_start={t_valid} rf_half=0
.param r_if=690 plant_offset=38m plant_sign=1

* power-up
Vdd  vdd 0    PWL(0 0 1n 0 {t_valid} {vdd})
Iref vdd iref PWL(0 0 1n 0 {t_valid} 50u)

* planted offset, 55 uA
Iplant 0 if_p DC {plant_sign * plant_offset / r_if}

.save v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)
+ v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 10p 190n 0 10p
wrdata cal_plus.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd) v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)

alterparam plant_sign=-1
reset
tran 10p 190n 0 10p
wrdata cal_minus.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd) v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)
.endc
.end
