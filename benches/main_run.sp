loifmixer main bench, measured run with the trim code as pins
* ------------------------------------------------------------------
* main_run.sp  gain, supply rejection and power after trim
* ------------------------------------------------------------------
* benches/main.py appends the trim code as DC pin sources. The run starts
* from the operating point without LO, and the analysis window opens at
* reset release, after the 20 ns start-up wait.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param rf_half=14.142m

* supply with a 10 mV, 30 MHz tone
Vdd  vdd 0 SIN({vdd} 10m 30MEG)
Iref vdd iref DC 50u

* comparator held off, clock still running
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Rclk clk_src clk 50
Vstop stop 0 {vdd}

.save v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p
wrdata main.dat v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(vdd)
.endc
