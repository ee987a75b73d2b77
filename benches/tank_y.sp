loifmixer tank bench, admittance of the merged drain and source node
* ------------------------------------------------------------------
* tank_y.sp  tank admittance at code zero
* ------------------------------------------------------------------
* The top level of spice/loifmixer.sp and its channel are repeated here
* flat, in the same instance order, because the tank nodes must be
* reachable from the deck. Keep it in step with both files. The analog configuration lists
* mixer_core alone, so the neighbouring blocks come in as schematics here.

.include spice/strongarm.sp
.include spice/trim_dac.sp
.include spice/bias_gen.sp
.include spice/cm_loop.sp
.include spice/tank_coil.sp

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u

Xbias       vdd 0 iref vb_gm vcm_ref vbn vbp vbc bias_gen
Xcomparator vdd 0 if_p if_n clk stop comp strongarm
Xdac        vdd 0 if_p if_n sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Xcm         vdd 0 if_p if_n vcm_ref vbn rst_n vb_lo cm_loop
Xcore       vdd 0 rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo d_p d_n s_p s_n mixer_core

Xcoil_dp vdd d_p tank_coil
Xcoil_dn vdd d_n tank_coil
Xcoil_sp s_p 0   tank_coil
Xcoil_sn s_n 0   tank_coil

Xwire_ifp if_p 0 cparasitic c=15f
Xwire_ifn if_n 0 cparasitic c=15f
Xwire_clk clk  0 cparasitic c=10f

* bench loads and ports as in dut.inc, sources at rest
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u
Rrf_p rf_p 0 50
Rrf_n rf_n 0 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* comparator held off, code zero
Vrst  rst_n 0 {vdd}
Vclk  clk  0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0

* differential drive of the merged node
* Each side's drain and source are driven together through 1 uF, so the
* 2 pF coupler carries no AC current and d and s act as one node. The DC
* bias of both is left as it is.
Vdrive_p drive_p 0 DC 0 AC 0.5
Vdrive_n drive_n 0 DC 0 AC 0.5 180
Cdrive_dp drive_p d_p 1u
Cdrive_sp drive_p s_p 1u
Cdrive_dn drive_n d_n 1u
Cdrive_sn drive_n s_n 1u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 501 3G 8G
let y_re = real(-i(vdrive_p) / v(drive_p))
let y_im = imag(-i(vdrive_p) / v(drive_p))
wrdata tank_y.dat y_re y_im
.endc
