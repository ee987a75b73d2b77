loifmixer model bench, transconductor DC sweep
* ------------------------------------------------------------------
* sweep.sp  transconductor gates forced about vb_gm
* ------------------------------------------------------------------
* The drain current is read in the drain coils.

.include benches/model/circuit.inc

Vrst rst_n 0 {vdd}

Vdd   vdd 0 {vdd}
Vrf_p rf_src_p 0 0
Vrf_n rf_src_n 0 0
Vlo_p lo_src_p 0 0
Vlo_n lo_src_n 0 0
Vid   vid 0 0
Egate_p xdut.xchannel.xcore.xgm_g_p xdut.vb_gm vid 0 0.5
Egate_n xdut.xchannel.xcore.xgm_g_n xdut.vb_gm vid 0 -0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vid -0.15 0.15 0.01
let delta_id = l.xdut.xchannel.xcoil_dp.l1#branch - l.xdut.xchannel.xcoil_dn.l1#branch
wrdata model_gm.dat delta_id
.endc
.end
