loifmixer model bench, frozen LO states, AC and noise
* ------------------------------------------------------------------
* frozen.sp  gain chain, IF load, supply coupling and noise
* ------------------------------------------------------------------
* The quad gates are frozen as in the noise bench, through the extracted
* core's flat gate nets.

.include benches/model/circuit.inc

Vrst rst_n 0 {vdd}

.param freeze=1 ac_rf=0 ac_if=0 ac_vdd=0 ac_test=0
Vdd      vdd 0 DC {vdd} AC {ac_vdd}
Vrf_p    rf_src_p 0 DC 0 AC {ac_rf}
Erf_n    rf_src_n 0 rf_src_p 0 -1
Vlo_p    lo_src_p 0 0
Vlo_n    lo_src_n 0 0
Iif_p    0 if_p DC 0 AC {ac_if}
Iif_n    if_n 0 DC 0 AC {ac_if}
Itest_p  0 xdut.xchannel.d_p DC 0 AC {ac_test}
Itest_n  xdut.xchannel.d_n 0 DC 0 AC {ac_test}
Ifreeze_p 0 xdut.xchannel.xcore.xq_g_p DC {125u * freeze}
Ifreeze_n xdut.xchannel.xcore.xq_g_n 0 DC {125u * freeze}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* state a: pin to gate, noise
alterparam ac_rf=1
reset
op
let gate_split = v(xdut.xchannel.xcore.xq_g_p) - v(xdut.xchannel.xcore.xq_g_n)
wrdata model_split_a.dat gate_split
ac lin 1 5.50G 5.50G
let gate = v(xdut.xchannel.xcore.xgm_g_p) - v(xdut.xchannel.xcore.xgm_g_n)
let pin = v(rf_p) - v(rf_n)
let gate_over_pin = mag(gate / pin)
let gate_over_source = mag(gate / (2 * v(rf_src_p)))
let pin_over_source = mag(pin / (2 * v(rf_src_p)))
let drain_over_pin = mag((v(xdut.xchannel.d_p) - v(xdut.xchannel.d_n)) / pin)
wrdata model_gate.dat gate_over_pin gate_over_source pin_over_source drain_over_pin
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata model_noise_rf_a.dat inoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata model_noise_if_a.dat onoise_spectrum

* drain node impedance, differential current 2 A
alterparam ac_rf=0
alterparam ac_test=1
reset
ac lin 1 5.50G 5.50G
let z_drain = mag(v(xdut.xchannel.d_p) - v(xdut.xchannel.d_n)) / 2
wrdata model_drain.dat z_drain

* IF load and pole, differential current 2 A
alterparam ac_test=0
alterparam ac_if=1
reset
ac dec 5 1MEG 1G
let z_if = mag(v(if_p) - v(if_n)) / 2
wrdata model_load.dat z_if

* supply coupling of the core at code zero
alterparam ac_if=0
alterparam ac_vdd=1
reset
ac lin 1 30MEG 30MEG
let coupling = mag(v(if_p) - v(if_n))
wrdata model_supply_core.dat coupling

* state b: noise
alterparam ac_vdd=0
alterparam ac_rf=1
alterparam freeze=-1
reset
op
let gate_split = v(xdut.xchannel.xcore.xq_g_p) - v(xdut.xchannel.xcore.xq_g_n)
wrdata model_split_b.dat gate_split
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata model_noise_rf_b.dat inoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata model_noise_if_b.dat onoise_spectrum
.endc
.end
