loifmixer calibration bench, RF terminated, LO running
* ------------------------------------------------------------------
* cal.sp  start-up offset search on schematic transistors
* ------------------------------------------------------------------
* Supply, reference current and LO are valid at 3 ns. Reset is held for the
* datasheet minimum of 100 ns after that, then the search runs to done and
* the residual is read over the last two clock periods.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/sar.inc

.param t_valid=3n t_hold=100n
.param t_release={t_valid + t_hold} lo_start={t_valid} rf_half=0

* power-up
Vdd  vdd 0    PWL(0 0 1n 0 {t_valid} {vdd})
Iref vdd iref PWL(0 0 1n 0 {t_valid} 50u)

.save v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)
+ v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 270n 0 10p
wrdata cal.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd) v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)
.endc
.end
