* ------------------------------------------------------------------
* lo_buffer.sp  LO drivers with tuned loads for the pair
* ------------------------------------------------------------------

.include tank_coil.sp

.subckt lo_buffer vdd vss iref ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n

* ------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------
* reference diode, 50 uA, 10 uA per um at l 1 um for every tail
XMREF   iref    iref    vss     vss sg13_lv_nmos w=5u l=1u

* Gate bias: a replica of one driver half, 48 uA over 4.2 kohm, so the
* tails sit near 0.2 V at tt. The pMOS source is 0.5 um long, so the
* bias and the tail voltage hold against the supply tone.
XMSP    vbp     iref    vss     vss sg13_lv_nmos w=4u l=1u
XMDP    vbp     vbp     vdd     vdd sg13_lv_pmos w=8u l=0.5u
XCBP    vbp     vdd     cap_cmim w=20u l=20u
XMRF    vbias   vbp     vdd     vdd sg13_lv_pmos w=9.6u l=0.5u
XMRR    vbias   vbias   vrep    vss sg13_lv_nmos w=1u l=0.13u
XRRR    vrep    vss     vss     rppd w=0.5u l=8u b=0
XCBR    vbias   vss     cap_cmim w=20u l=20u

* ------------------------------------------------------------------
* Drivers with tuned loads
* ------------------------------------------------------------------
* Each pair is a current-steering stage whose tail mirrors the
* reference, so its drive follows the tail current and the tank, not
* VDD. The 6 nH coils (off core, Q 10) resonate the drain, the coupler
* and the quad port near 5.48 GHz, and the 1 kohm rppd at each port
* de-Qs the tank to about 3, so the cap corners barely detune it.

* The polyphase outputs sit at 0 V, so 0.6 pF and a 5 kohm feed bring
* each phase onto its gate. Each pair takes the opposite phase on the
* gate of its in-phase drain.
XCDI0   ph0      ci0    cap_cmim w=20u l=20u
XCDI180 ph180    ci180  cap_cmim w=20u l=20u
XRDI0   vbias    ci0    vss rppd w=0.5u l=9.5u b=0
XRDI180 vbias    ci180  vss rppd w=0.5u l=9.5u b=0

* tail 1.7 mA, pair 24 um (35 uA/um each at balance)
XMTDI   tail_di  iref   vss     vss sg13_lv_nmos w=170u l=1u ng=34
XMDI0   di0      ci180  tail_di vss sg13_lv_nmos w=24u l=0.13u ng=12
XMDI180 di180    ci0    tail_di vss sg13_lv_nmos w=24u l=0.13u ng=12
XLDI0   vdd      di0    tank_coil lcoil=6n
XLDI180 vdd      di180  tank_coil lcoil=6n

* The drains sit at VDD, so 1.4 pF couples each into its port, and the
* port's 1 kohm to vss keeps all but a quarter of the supply tone off it.
XCSI0   di0      li_p   cap_cmim w=30u l=30u
XCSI180 di180    li_n   cap_cmim w=30u l=30u
XRPI0   li_p     vss    vss rppd w=2u l=7.5u b=0
XRPI180 li_n     vss    vss rppd w=2u l=7.5u b=0

XCDQ90  ph90     cq90   cap_cmim w=20u l=20u
XCDQ270 ph270    cq270  cap_cmim w=20u l=20u
XRDQ90  vbias    cq90   vss rppd w=0.5u l=9.5u b=0
XRDQ270 vbias    cq270  vss rppd w=0.5u l=9.5u b=0

XMTDQ   tail_dq  iref   vss     vss sg13_lv_nmos w=170u l=1u ng=34
XMDQ90  dq90     cq270  tail_dq vss sg13_lv_nmos w=24u l=0.13u ng=12
XMDQ270 dq270    cq90   tail_dq vss sg13_lv_nmos w=24u l=0.13u ng=12
XLDQ90  vdd      dq90   tank_coil lcoil=6n
XLDQ270 vdd      dq270  tank_coil lcoil=6n

XCSQ90  dq90     lq_p   cap_cmim w=30u l=30u
XCSQ270 dq270    lq_n   cap_cmim w=30u l=30u
XRPQ90  lq_p     vss    vss rppd w=2u l=7.5u b=0
XRPQ270 lq_n     vss    vss rppd w=2u l=7.5u b=0

* wire loads, runs to the two quads
Xwire_ip li_p    vss cparasitic c=15f
Xwire_in li_n    vss cparasitic c=15f
Xwire_qp lq_p    vss cparasitic c=15f
Xwire_qn lq_n    vss cparasitic c=15f

.ends lo_buffer
