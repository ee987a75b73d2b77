loifmixer_iq pair bench, both channels at code zero as pins
* ------------------------------------------------------------------
* iq_run.sp  I/Q gains, phase, supply rejection and power
* ------------------------------------------------------------------
* The run starts from the operating point without LO. The LO and RF start
* at 0 and the analysis window opens at reset release, after the 20 ns
* start-up wait, as in the main bench.

.include spice/tank_coil.sp
.include spice/loifmixer_iq.sp
.include benches/include/dut_iq.inc
.include benches/include/reset.inc

.param rf_half=14.142m

* supply with a 10 mV, 30 MHz tone
Vdd   vdd 0 SIN({vdd} 10m 30MEG)
Iref  vdd iref  DC 50u
Irefl vdd irefl DC 50u

* comparators held off, clock still running
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 9.95n 20n)
Rclk clk_src clk 50
Vstopi stopi 0 {vdd}
Vstopq stopq 0 {vdd}

* code zero in both channels
Vsigni signi 0 0
Vhalfi halfi 0 0
Vmi4   mi4   0 0
Vmi3   mi3   0 0
Vmi2   mi2   0 0
Vmi1   mi1   0 0
Vmi0   mi0   0 0
Vsignq signq 0 0
Vhalfq halfq 0 0
Vmq4   mq4   0 0
Vmq3   mq3   0 0
Vmq2   mq2   0 0
Vmq1   mq1   0 0
Vmq0   mq0   0 0

.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n) v(vdd) i(vdd)
+ v(xdut.li_p) v(xdut.li_n) v(xdut.lq_p) v(xdut.lq_n)
+ v(xdut.xchan_i.vb_lo) v(xdut.xchan_q.vb_lo)
+ i(l.xdut.xchan_i.xcoil_sp.l1) i(l.xdut.xchan_i.xcoil_sn.l1)
+ i(l.xdut.xchan_q.xcoil_sp.l1) i(l.xdut.xchan_q.xcoil_sn.l1)
+ @n.xdut.xchan_i.xcm.xmno.nsg13_lv_nmos[vdss] @n.xdut.xchan_i.xcm.xmpao.nsg13_lv_pmos[vdss]
+ @n.xdut.xchan_q.xcm.xmno.nsg13_lv_nmos[vdss] @n.xdut.xchan_q.xcm.xmpao.nsg13_lv_pmos[vdss]

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p 120n 0 5p

* quad current, both source coils of each channel
let li_p = v(xdut.li_p)
let li_n = v(xdut.li_n)
let lq_p = v(xdut.lq_p)
let lq_n = v(xdut.lq_n)
let vb_lo_i = v(xdut.xchan_i.vb_lo)
let vb_lo_q = v(xdut.xchan_q.vb_lo)
let quad_i = i(l.xdut.xchan_i.xcoil_sp.l1) + i(l.xdut.xchan_i.xcoil_sn.l1)
let quad_q = i(l.xdut.xchan_q.xcoil_sp.l1) + i(l.xdut.xchan_q.xcoil_sn.l1)
let vdsat_low_i = @n.xdut.xchan_i.xcm.xmno.nsg13_lv_nmos[vdss]
let vdsat_high_i = @n.xdut.xchan_i.xcm.xmpao.nsg13_lv_pmos[vdss]
let vdsat_low_q = @n.xdut.xchan_q.xcm.xmno.nsg13_lv_nmos[vdss]
let vdsat_high_q = @n.xdut.xchan_q.xcm.xmpao.nsg13_lv_pmos[vdss]
wrdata iq.dat v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n) v(vdd) i(vdd) li_p li_n lq_p lq_n vb_lo_i vb_lo_q quad_i quad_q vdsat_low_i vdsat_high_i vdsat_low_q vdsat_high_q
.endc
