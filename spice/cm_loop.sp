* ------------------------------------------------------------------
* cm_loop.sp  IF common-mode loop driving the quad gate bias
* ------------------------------------------------------------------

.subckt cm_loop vdd vss if_p if_n vcm_ref vbn rst_n vb_lo

* common-mode sense, 40 kohm each
XRSP    if_p sense vss rppd w=0.5u l=77u b=0
XRSN    if_n sense vss rppd w=0.5u l=77u b=0

* ------------------------------------------------------------------
* Tail, 2.3 uA running and 19.3 uA while reset is asserted
* ------------------------------------------------------------------
* The loop runs fast until reset release, so that it recovers from the LO
* start within the 20 ns start-up wait, and slow after it, so that its gain
* stays under one at the 20 MHz beat of two RF tones. Only the tail changes
* at release. The output carries no DC current in either state, so the
* change moves vb_lo by its dynamic imbalance alone.
XMT     tail  vbn  vss vss sg13_lv_nmos w=0.7u l=1u
XMTF    tailf vbn  vss vss sg13_lv_nmos w=5.1u l=1u ng=7
XMTS    tail  fast tailf vss sg13_lv_nmos w=2u l=0.13u

* reset inverter
XMIN    fast rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIP    fast rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------
* input pair, gm/ID 15 at 10 uA, deeper in weak inversion at 1.2 uA
XM1     da  sense   tail vss sg13_lv_nmos w=6u l=0.5u ng=2
XM2     db  vcm_ref tail vss sg13_lv_nmos w=6u l=0.5u ng=2

* pMOS loads and mirrors, gm/ID 10 at 10 uA
* The pull-down current reaches vb_lo through two mirrors and the pull-up
* through one. 37 fF on da evens their delays, so that the tail change at
* reset release moves the IF common mode about 1 mV rather than 7 mV (tt).
XCDA    da  vdd cap_cmim w=5u l=5u
XMPA    da  da  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPAO   vb_lo da vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPB    db  db  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMPBO   dc  db  vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* nMOS output mirror
* Twice the old width, so at 1.2 uA it sits in weak inversion with its
* saturation voltage near the 0.13 V floor at 85 C. Wider gains little more
* range and its gate charge then kicks vb_lo at the tail change.
XMNC    dc  dc  vss vss sg13_lv_nmos w=6u l=1u ng=4
XMNO    vb_lo dc vss vss sg13_lv_nmos w=6u l=1u ng=4

* The dominant pole is vb_lo itself, loaded by the quad gate feeds of the
* core, so the loop has no capacitor of its own.

.ends cm_loop
