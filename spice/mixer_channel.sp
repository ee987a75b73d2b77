* ------------------------------------------------------------------
* mixer_channel.sp  one mixer channel without its bias generator
* ------------------------------------------------------------------
* Instance order is fixed. The kit draws mismatch instance by instance, so
* the blocks that stay schematic come first and keep their draws when the
* core is extracted.

.subckt mixer_channel vdd vss rf_p rf_n lo_p lo_n if_p if_n vb_gm vcm_ref vbn
+ vbp vbc rst_n clk stop comp sign half m0 m1 m2 m3 m4

Xcomparator vdd vss if_p if_n clk stop comp strongarm
Xdac        vdd vss if_p if_n sign half m0 m1 m2 m3 m4 vbp vbc trim_dac
Xcm         vdd vss if_p if_n vcm_ref vbn rst_n vb_lo cm_loop
Xcore       vdd vss rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo d_p d_n s_p s_n mixer_core

* tank coils, off core
Xcoil_dp vdd d_p  tank_coil
Xcoil_dn vdd d_n  tank_coil
Xcoil_sp s_p vss  tank_coil
Xcoil_sn s_n vss  tank_coil

* wire loads, IF runs to comparator and DAC
Xwire_ifp if_p vss cparasitic c=15f
Xwire_ifn if_n vss cparasitic c=15f
Xwire_clk clk  vss cparasitic c=10f
.ends mixer_channel
