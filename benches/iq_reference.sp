loifmixer_iq pair bench, single channel reference for the quad current
* ------------------------------------------------------------------
* iq_reference.sp  single channel at code zero, quad current
* ------------------------------------------------------------------
* The single channel as the main bench drives it, read over the first
* period of the supply tone after reset release. With the same seed its
* bias generator and channel draw the same mismatch as the pair's bias
* generator and channel I, which come first in loifmixer_iq.sp.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param rf_half=14.142m t_stop=53.4n
.csparam t_stop={t_stop}

* supply with a 10 mV, 30 MHz tone
Vdd  vdd 0 SIN({vdd} 10m 30MEG)
Iref vdd iref DC 50u

* comparator held off, clock still running
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Rclk clk_src clk 50
Vstop stop 0 {vdd}

* code zero
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0

.save v(vdd) v(lo_p) v(lo_n) v(xdut.xchannel.vb_lo)
+ i(l.xdut.xchannel.xcoil_sp.l1) i(l.xdut.xchannel.xcoil_sn.l1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p $&t_stop 0 5p
let vb_lo = v(xdut.xchannel.vb_lo)
let quad = i(l.xdut.xchannel.xcoil_sp.l1) + i(l.xdut.xchannel.xcoil_sn.l1)
wrdata iq_reference.dat v(vdd) v(lo_p) v(lo_n) vb_lo quad
.endc
