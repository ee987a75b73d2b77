loifmixer trim code bench, IF offset at one code
* ------------------------------------------------------------------
* trim_codes.sp  one trim code as pins, LO running, RF off
* ------------------------------------------------------------------
* benches/trim_codes.py appends the code as parameters. A positive code
* injects into if_n.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param code_sign=0 code_half=0
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u

* comparator held off
Vclk  clk  0 0
Vstop stop 0 {vdd}

* code pins
Vsign sign 0 {vdd * code_sign}
Vhalf half 0 {vdd * code_half}
Vm4   m4   0 {vdd * bit4}
Vm3   m3   0 {vdd * bit3}
Vm2   m2   0 {vdd * bit2}
Vm1   m1   0 {vdd * bit1}
Vm0   m0   0 {vdd * bit0}

.save v(if_p) v(if_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 40n 0 10p
wrdata trim_code.dat v(if_p) v(if_n)
.endc
.end
