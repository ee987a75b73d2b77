loifmixer common-mode loop bench, loop gain and LO start step
* ------------------------------------------------------------------
* cmfb.sp  IF common-mode loop stability and settling
* ------------------------------------------------------------------
* Two copies of the circuit. The first is the whole top level and takes the
* LO start step. The second is the same blocks wired by hand with the loop
* broken at the cm_loop sense inputs: 1 kH closes the loop at DC and opens
* it at AC, and the common-mode test signal enters through 1 F. Both are
* bench elements of the measurement only.
*
* The LO start step holds reset for the 20 ns start-up wait, where the
* settling is read, and runs on until the loop has settled in its running
* state. The loop gain is taken with the LO off and at the two frozen LO
* states, each with reset held (fast loop) and released (running loop).
* ngspice has no periodic AC analysis, so the quad gates of the broken copy
* are frozen by DC currents of 125 uA into their bias nodes, which move
* them 0.25 V either side of vb_lo through the 2 kohm gate feeds.

.include spice/tank_coil.sp
.include spice/loifmixer.sp
.include benches/include/dut.inc
.include benches/include/reset.inc

.param lo_start=5n freeze=0 fast_loop=0
.param t_release=25n

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u
Vclk clk 0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0

* ------------------------------------------------------------------
* Broken loop copy
* ------------------------------------------------------------------
Xbias_a       vdd 0 a_iref a_vb_gm a_vcm_ref a_vbn a_vbp a_vbc bias_gen
Xcomparator_a vdd 0 a_if_p a_if_n 0 vdd a_comp strongarm
Xdac_a        vdd 0 a_if_p a_if_n 0 0 0 0 0 0 0 a_vbp a_vbc trim_dac
Xcm_a         vdd 0 a_sense_p a_sense_n a_vcm_ref a_vbn a_rst_n a_vb_lo cm_loop
Xcore_a       vdd 0 a_rf_p a_rf_n a_lo_p a_lo_n a_if_p a_if_n a_vb_gm a_vb_lo
+             a_d_p a_d_n a_s_p a_s_n mixer_core
Xcoil_dp_a    vdd a_d_p tank_coil
Xcoil_dn_a    vdd a_d_n tank_coil
Xcoil_sp_a    a_s_p 0   tank_coil
Xcoil_sn_a    a_s_n 0   tank_coil
Xwire_ifp_a   a_if_p 0  cparasitic c=15f
Xwire_ifn_a   a_if_n 0  cparasitic c=15f
Xload_p_a     a_if_p 0  cap_cmim w=11.5u l=11.5u
Xload_n_a     a_if_n 0  cap_cmim w=11.5u l=11.5u

Iref_a  vdd a_iref DC 50u
Vrst_a  a_rst_n 0 {vdd * (1 - fast_loop)}
Rrf_p_a a_rf_p 0 50
Rrf_n_a a_rf_n 0 50
Rlo_p_a a_lo_p 0 50
Rlo_n_a a_lo_n 0 50

Lbreak_p a_if_p a_sense_p 1k
Lbreak_n a_if_n a_sense_n 1k
Cinj_p   a_sense_p inject 1
Cinj_n   a_sense_n inject 1
Vinject  inject 0 DC 0 AC 1

* quad gate nodes of the broken copy
* The core is simulated from its extracted netlist, which is flat, so the
* gate nets are xq_g_p and xq_g_n. Each frozen state writes the gate split,
* and the measurement refuses a state that did not freeze.
Ifreeze_p 0 xcore_a.xq_g_p DC {125u * freeze}
Ifreeze_n xcore_a.xq_g_n 0 DC {125u * freeze}

* saturation voltages of the OTA's two output devices, for its swing margin
.save v(if_p) v(if_n) v(lo_p) v(lo_n) v(xdut.xchannel.vb_lo) v(a_if_p) v(a_if_n) v(inject) v(vdd)
+ v(xcore_a.xq_g_p) v(xcore_a.xq_g_n)
+ @n.xdut.xchannel.xcm.xmno.nsg13_lv_nmos[vdss] @n.xdut.xchannel.xcm.xmpao.nsg13_lv_pmos[vdss]

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* fast_loop 0 is the running loop, 1 the loop while reset is held
foreach fast 0 1
  alterparam fast_loop = $fast

  * LO off
  alterparam freeze=0
  reset
  ac dec 40 10k 10g
  let loop_gain = -(v(a_if_p) + v(a_if_n)) / 2 / v(inject)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  wrdata cmfb_ac_fast{$fast}.dat loop_re loop_im

  * frozen LO, g_p high
  alterparam freeze=1
  reset
  op
  let gate_split = v(xcore_a.xq_g_p) - v(xcore_a.xq_g_n)
  wrdata cmfb_split_a_fast{$fast}.dat gate_split
  ac dec 40 10k 10g
  let loop_gain = -(v(a_if_p) + v(a_if_n)) / 2 / v(inject)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  wrdata cmfb_ac_a_fast{$fast}.dat loop_re loop_im

  * frozen LO, g_n high
  alterparam freeze=-1
  reset
  op
  let gate_split = v(xcore_a.xq_g_p) - v(xcore_a.xq_g_n)
  wrdata cmfb_split_b_fast{$fast}.dat gate_split
  ac dec 40 10k 10g
  let loop_gain = -(v(a_if_p) + v(a_if_n)) / 2 / v(inject)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  wrdata cmfb_ac_b_fast{$fast}.dat loop_re loop_im
end

* LO start step
alterparam freeze=0
alterparam fast_loop=0
reset

tran 10p 85n 0 10p
let cm = (v(if_p) + v(if_n)) / 2
let vb_lo = v(xdut.xchannel.vb_lo)
let lo_port = v(lo_p) - v(lo_n)
let vdsat_low = @n.xdut.xchannel.xcm.xmno.nsg13_lv_nmos[vdss]
let vdsat_high = @n.xdut.xchannel.xcm.xmpao.nsg13_lv_pmos[vdss]
wrdata cmfb_step.dat cm vb_lo v(vdd) vdsat_low vdsat_high lo_port
.endc
.end
