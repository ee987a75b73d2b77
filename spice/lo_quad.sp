* ------------------------------------------------------------------
* lo_quad.sp  nMOS LO switching quad
* ------------------------------------------------------------------

.subckt lo_quad lo_p lo_n s_p s_n if_p if_n vb_lo vss

* LO DC blocks, 0.5 pF
XCP lo_p g_p cap_cmim w=18u l=18u
XCN lo_n g_n cap_cmim w=18u l=18u

* gate feed from vb_lo, 2 kohm
XRP vb_lo g_p vss rppd w=0.5u l=3.7u b=0
XRN vb_lo g_n vss rppd w=0.5u l=3.7u b=0

* switches, gm/ID 10 carrying the 0.525 mA side current, ro 5.4 kohm
XM1 if_p g_p s_p vss sg13_lv_nmos w=39u l=0.3u ng=12
XM2 if_n g_n s_p vss sg13_lv_nmos w=39u l=0.3u ng=12
XM3 if_p g_n s_n vss sg13_lv_nmos w=39u l=0.3u ng=12
XM4 if_n g_p s_n vss sg13_lv_nmos w=39u l=0.3u ng=12

.ends lo_quad
