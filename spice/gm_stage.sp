* ------------------------------------------------------------------
* gm_stage.sp  Differential common-source RF transconductor
* ------------------------------------------------------------------

.subckt gm_stage rf_p rf_n d_p d_n vb_gm vss

* input DC blocks, 4.5 pF
XCP rf_p g_p cap_cmim w=55u l=55u
XCN rf_n g_n cap_cmim w=55u l=55u

* gate feed from vb_gm, 5 kohm
XRP vb_gm g_p vss rppd w=0.5u l=9.5u b=0
XRN vb_gm g_n vss rppd w=0.5u l=9.5u b=0

* 1.5 mA a side, gm/ID 10, gm 15 mS
XMP d_p g_p vss vss sg13_lv_nmos w=74u l=0.2u ng=16
XMN d_n g_n vss vss sg13_lv_nmos w=74u l=0.2u ng=16

.ends gm_stage
