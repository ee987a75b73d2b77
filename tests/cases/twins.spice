* twins.spice  small extracted core for the twin capacitance tests
.subckt mixer_core vdd vss rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo d_p d_n s_p s_n
X0 d_p xgm_g_p vss vss sg13_lv_nmos w=74u l=0.2u ng=16
X1 d_n xgm_g_n vss vss sg13_lv_nmos w=74u l=0.2u ng=16
C2 d_p s_p cap_cmim w=36.5u l=36.5u
C3 d_n s_n cap_cmim w=36.5u l=36.5u
Cw0 d_p vss 40f
Cw1 d_p d_n 2.5f
Cw2 d_p__1 vss 7.5e-15
Cw3 d_n vss 46.7f
Cw4 s_p vss 30f
Cw5 s_n vss 30.6f
Cw6 s_p rf_p 0.4f
Cw7 lo_p vss 9f
Cw8 lo_n vss
+ 9.8f
Cw9 if_p vss 20f
Cw10 if_n vss 21.5f
Cw11 xq_g_p vss 5f
Cw12 xq_g_n vss 5.2f
Rw0 d_p d_p__1 1m
.ends mixer_core
