* ------------------------------------------------------------------
* cm_loop.sp  IF common-mode loop driving the quad gate bias
* ------------------------------------------------------------------

.subckt cm_loop vdd vss if_p if_n vcm_ref vbn vb_lo

* common-mode sense, 40 kohm each
XRSP    if_p sense vss rppd w=0.5u l=77u b=0
XRSN    if_n sense vss rppd w=0.5u l=77u b=0

* tail, 20 uA
XMT     tail vbn vss vss sg13_lv_nmos w=6u l=1u ng=8

* input pair, gm/ID 15 at 10 uA
XM1     da  sense   tail vss sg13_lv_nmos w=6u l=0.5u ng=2
XM2     db  vcm_ref tail vss sg13_lv_nmos w=6u l=0.5u ng=2

* pMOS loads and mirrors, gm/ID 10
XMPA    da  da  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPAO   vb_lo da vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPB    db  db  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPBO   dc  db  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* nMOS output mirror, lets vb_lo swing down to 0.18 V
XMNC    dc  dc  vss vss sg13_lv_nmos w=3u l=1u ng=4
XMNO    vb_lo dc vss vss sg13_lv_nmos w=3u l=1u ng=4

* loop compensation, 4 pF on the dominant pole
* A 20 MHz beat of two RF tones moves the quad's mean current, and a fast
* loop answered it through the quad gates. This cap keeps the loop gain
* under one at the beat, and still lets the loop recover from the LO start
* within the 100 ns start-up wait at ss_cold.
XCC     vb_lo vss cap_cmim w=51.6u l=51.6u

.ends cm_loop
