loifmixer calibration bench, RF terminated, LO running
* ------------------------------------------------------------------
* cal.sp  start-up offset search on schematic transistors
* ------------------------------------------------------------------
* Supply, reference current and LO are valid at 3 ns. Reset is held for the
* power-up time after that, then the search runs to done and the residual
* is read over the last two clock periods. With supply_ramp=0 the supply and
* reference current are steady from the start, only the LO starts, and
* reset is held for the 20 ns start-up wait (the main bench's search).

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc
.include benches/include/sar.inc

.param t_valid=3n t_hold=100n supply_ramp=1
.param t_release={t_valid + t_hold} lo_start={t_valid} rf_half=0
.param t_stop={t_release + 167n}
.csparam t_stop={t_stop}

* power-up
Vdd  vdd 0    PWL(0 {vdd * (1 - supply_ramp)} 1n {vdd * (1 - supply_ramp)} {t_valid} {vdd})
Iref vdd iref PWL(0 {50u * (1 - supply_ramp)} 1n {50u * (1 - supply_ramp)} {t_valid} 50u)

.save v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd)
+ v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p $&t_stop 0 10p
wrdata cal.dat v(if_p) v(if_n) v(clk) v(rst_n) v(stop) v(vdd) v(sign) v(half) v(m4) v(m3) v(m2) v(m1) v(m0)
.endc
.end
