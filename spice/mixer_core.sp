* ------------------------------------------------------------------
* mixer_core.sp  Stacked Gilbert mixer core
* ------------------------------------------------------------------

.include gm_stage.sp
.include lo_quad.sp
.include if_load.sp

.subckt mixer_core vdd vss rf_p rf_n lo_p lo_n if_p if_n vb_gm vb_lo d_p d_n s_p s_n

XGM rf_p rf_n d_p d_n vb_gm vss gm_stage

* couplers, 2 pF
XCCP d_p s_p cap_cmim w=36.5u l=36.5u
XCCN d_n s_n cap_cmim w=36.5u l=36.5u

XQ lo_p lo_n s_p s_n if_p if_n vb_lo vss lo_quad
XL vdd if_p if_n vss if_load

.ends mixer_core
