* ------------------------------------------------------------------
* lo_buffer.sp  LO pre-amplifiers, chains and dividers of the pair
* ------------------------------------------------------------------

.subckt lo_buffer vdd vss vlo iref ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* inner-stage pMOS gate bias, 40 uA into 2 um (20 uA/um, 0.72 V at ss_cold)
XMSP    vbp    iref   vss  vss sg13_lv_nmos w=4u l=1u
XMDP    vbp    vbp    vdd  vdd sg13_lv_pmos w=2u l=0.13u
XCBP    vbp    vdd    cap_cmim w=20u l=20u

* final-stage pMOS gate bias on vlo, 20 uA into 4 um (5 uA/um)
XMSF    vbf    iref   vss  vss sg13_lv_nmos w=2u l=1u
XMDF    vbf    vbf    vlo  vlo sg13_lv_pmos w=4u l=0.13u ng=2
XCBF    vbf    vlo    cap_cmim w=20u l=20u

* Pre-amplifier gate bias: a replica input device carrying 48 uA on
* 7.3 kohm, so the tails sit near 0.3 V at tt. The feed runs into triode
* at ss_cold, where the tails drop to 0.2 V and still hold their current.
XMRF    vbias  vbp    vdd  vdd sg13_lv_pmos w=2.4u l=0.13u
XMRR    vbias  vbias  vrep vss sg13_lv_nmos w=1u l=0.13u
XRRR    vrep   vss    vss  rppd w=0.5u l=14u b=0
XCBR    vbias  vss    cap_cmim w=20u l=20u

* input DC blocks, 0.6 pF, and gate feeds, 3.5 kohm (2.1 ns)
XCGI0   ph0    gi0    cap_cmim w=20u l=20u
XCGI180 ph180  gi180  cap_cmim w=20u l=20u
XCGQ90  ph90   gq90   cap_cmim w=20u l=20u
XCGQ270 ph270  gq270  cap_cmim w=20u l=20u
XRGI0   vbias  gi0    vss rppd w=0.5u l=6.6u b=0
XRGI180 vbias  gi180  vss rppd w=0.5u l=6.6u b=0
XRGQ90  vbias  gq90   vss rppd w=0.5u l=6.6u b=0
XRGQ270 vbias  gq270  vss rppd w=0.5u l=6.6u b=0

* ------------------------------------------------------------------
* Pre-amplifiers
* ------------------------------------------------------------------
* tail 1.1 mA (10 uA/um), pair at 27 uA/um (gm/ID 9, 5 mS at tt),
* loads 950 ohm, so gm R is 4.7 and the output pole near 3 GHz leaves a
* small-signal gain of 2.0 at 5.48 GHz (tt)
XMTI    tail_i   iref  vss    vss sg13_lv_nmos w=110u l=1u ng=22
XMI0    pre_i0   gi0   tail_i vss sg13_lv_nmos w=20u l=0.13u ng=10
XMI180  pre_i180 gi180 tail_i vss sg13_lv_nmos w=20u l=0.13u ng=10
XRLI0   vdd      pre_i0   vss rppd w=2u l=7.2u b=0
XRLI180 vdd      pre_i180 vss rppd w=2u l=7.2u b=0

XMTQ    tail_q   iref  vss    vss sg13_lv_nmos w=110u l=1u ng=22
XMQ90   pre_q90  gq90  tail_q vss sg13_lv_nmos w=20u l=0.13u ng=10
XMQ270  pre_q270 gq270 tail_q vss sg13_lv_nmos w=20u l=0.13u ng=10
XRLQ90  vdd      pre_q90  vss rppd w=2u l=7.2u b=0
XRLQ270 vdd      pre_q270 vss rppd w=2u l=7.2u b=0

* ------------------------------------------------------------------
* Chains
* ------------------------------------------------------------------
* Each stage is an inverter whose gates are AC-coupled apart: the nMOS
* gate is self-biased from the stage output through 5 kohm and the pMOS
* gate sits on vbp (vbf in the final stage) through 5 kohm. The quiescent
* current is then mirrored, 20 uA per um of Wp, and both devices keep
* about 0.2 V of overdrive at ss_cold, where a trip-point inverter has
* 0.04 V and loses swing at 5.48 GHz. The coupling caps are at least
* ten times the gate they drive. A chain has four inner stages at a
* fanout of 1.6, because at ss_cold a fanout of 2 no longer regenerates a
* 0.2 V input. Five inversions put li_p in phase with ph0.

* chain li_p
* stage 1, 4/8 um, 160 uA
XCN1IP  pre_i0 n1_ip cap_cmim w=10u l=10u
XCP1IP  pre_i0 p1_ip cap_cmim w=10u l=10u
XRN1IP  s1_ip  n1_ip vss rppd w=0.5u l=9.5u b=0
XRP1IP  vbp    p1_ip vss rppd w=0.5u l=9.5u b=0
XMN1IP  s1_ip  n1_ip vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1IP  s1_ip  p1_ip vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* stage 2, 5/10 um, 200 uA
XCN2IP  s1_ip  n2_ip cap_cmim w=10u l=10u
XCP2IP  s1_ip  p2_ip cap_cmim w=10.6u l=10.6u
XRN2IP  s2_ip  n2_ip vss rppd w=0.5u l=9.5u b=0
XRP2IP  vbp    p2_ip vss rppd w=0.5u l=9.5u b=0
XMN2IP  s2_ip  n2_ip vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2IP  s2_ip  p2_ip vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
* stage 3, 8/16 um, 320 uA
XCN3IP  s2_ip  n3_ip cap_cmim w=10.1u l=10.1u
XCP3IP  s2_ip  p3_ip cap_cmim w=13.4u l=13.4u
XRN3IP  s3_ip  n3_ip vss rppd w=0.5u l=9.5u b=0
XRP3IP  vbp    p3_ip vss rppd w=0.5u l=9.5u b=0
XMN3IP  s3_ip  n3_ip vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP3IP  s3_ip  p3_ip vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* stage 4, 12/24 um, 480 uA, drives the final gates (80 fF)
XCN4IP  s3_ip  n4_ip cap_cmim w=12.4u l=12.4u
XCP4IP  s3_ip  p4_ip cap_cmim w=16.4u l=16.4u
XRN4IP  s4_ip  n4_ip vss rppd w=0.5u l=9.5u b=0
XRP4IP  vbp    p4_ip vss rppd w=0.5u l=9.5u b=0
XMN4IP  s4_ip  n4_ip vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMP4IP  s4_ip  p4_ip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
* Final stage on vlo, 16/40 um, 200 uA quiescent. Its nMOS gate settles
* to the average of top_ip, about vlo/2, which is below the ss threshold
* on the 0.79 V rail. A 60 uA feed from vbp through the 5 kohm lifts that
* gate 0.3 V above the average, which keeps the pull-down strong on a low
* rail. Edges are 25 ps (tt) and 29 ps (ss_cold).
XCNFIP  s4_ip  n5_ip cap_cmim w=14.3u l=14.3u
XCPFIP  s4_ip  p5_ip cap_cmim w=21.2u l=21.2u
XRNFIP  top_ip n5_ip vss rppd w=0.5u l=9.5u b=0
XRPFIP  vbf    p5_ip vss rppd w=0.5u l=9.5u b=0
XMOFIP  n5_ip vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNFIP  top_ip n5_ip vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMPFIP  top_ip p5_ip vlo vlo sg13_lv_pmos w=40u l=0.13u ng=20
* Divider top, 1.32 pF. The port node lies between this cap and the
* quad's own DC block, so 10 kohm to vss gives it a DC level. It loads the
* port's 150 ohm of reactance by about 1 %.
XCSIP   top_ip li_p  cap_cmim w=29.7u l=29.7u
XRDIP   li_p   vss   vss rppd w=0.5u l=19u b=0

* chain li_n, as li_p
XCN1IN  pre_i180 n1_in cap_cmim w=10u l=10u
XCP1IN  pre_i180 p1_in cap_cmim w=10u l=10u
XRN1IN  s1_in  n1_in vss rppd w=0.5u l=9.5u b=0
XRP1IN  vbp    p1_in vss rppd w=0.5u l=9.5u b=0
XMN1IN  s1_in  n1_in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1IN  s1_in  p1_in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XCN2IN  s1_in  n2_in cap_cmim w=10u l=10u
XCP2IN  s1_in  p2_in cap_cmim w=10.6u l=10.6u
XRN2IN  s2_in  n2_in vss rppd w=0.5u l=9.5u b=0
XRP2IN  vbp    p2_in vss rppd w=0.5u l=9.5u b=0
XMN2IN  s2_in  n2_in vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2IN  s2_in  p2_in vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XCN3IN  s2_in  n3_in cap_cmim w=10.1u l=10.1u
XCP3IN  s2_in  p3_in cap_cmim w=13.4u l=13.4u
XRN3IN  s3_in  n3_in vss rppd w=0.5u l=9.5u b=0
XRP3IN  vbp    p3_in vss rppd w=0.5u l=9.5u b=0
XMN3IN  s3_in  n3_in vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP3IN  s3_in  p3_in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XCN4IN  s3_in  n4_in cap_cmim w=12.4u l=12.4u
XCP4IN  s3_in  p4_in cap_cmim w=16.4u l=16.4u
XRN4IN  s4_in  n4_in vss rppd w=0.5u l=9.5u b=0
XRP4IN  vbp    p4_in vss rppd w=0.5u l=9.5u b=0
XMN4IN  s4_in  n4_in vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMP4IN  s4_in  p4_in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XCNFIN  s4_in  n5_in cap_cmim w=14.3u l=14.3u
XCPFIN  s4_in  p5_in cap_cmim w=21.2u l=21.2u
XRNFIN  top_in n5_in vss rppd w=0.5u l=9.5u b=0
XRPFIN  vbf    p5_in vss rppd w=0.5u l=9.5u b=0
XMOFIN  n5_in vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNFIN  top_in n5_in vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMPFIN  top_in p5_in vlo vlo sg13_lv_pmos w=40u l=0.13u ng=20
XCSIN   top_in li_n  cap_cmim w=29.7u l=29.7u
XRDIN   li_n   vss   vss rppd w=0.5u l=19u b=0

* chain lq_p, as li_p
XCN1QP  pre_q90 n1_qp cap_cmim w=10u l=10u
XCP1QP  pre_q90 p1_qp cap_cmim w=10u l=10u
XRN1QP  s1_qp  n1_qp vss rppd w=0.5u l=9.5u b=0
XRP1QP  vbp    p1_qp vss rppd w=0.5u l=9.5u b=0
XMN1QP  s1_qp  n1_qp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1QP  s1_qp  p1_qp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XCN2QP  s1_qp  n2_qp cap_cmim w=10u l=10u
XCP2QP  s1_qp  p2_qp cap_cmim w=10.6u l=10.6u
XRN2QP  s2_qp  n2_qp vss rppd w=0.5u l=9.5u b=0
XRP2QP  vbp    p2_qp vss rppd w=0.5u l=9.5u b=0
XMN2QP  s2_qp  n2_qp vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2QP  s2_qp  p2_qp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XCN3QP  s2_qp  n3_qp cap_cmim w=10.1u l=10.1u
XCP3QP  s2_qp  p3_qp cap_cmim w=13.4u l=13.4u
XRN3QP  s3_qp  n3_qp vss rppd w=0.5u l=9.5u b=0
XRP3QP  vbp    p3_qp vss rppd w=0.5u l=9.5u b=0
XMN3QP  s3_qp  n3_qp vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP3QP  s3_qp  p3_qp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XCN4QP  s3_qp  n4_qp cap_cmim w=12.4u l=12.4u
XCP4QP  s3_qp  p4_qp cap_cmim w=16.4u l=16.4u
XRN4QP  s4_qp  n4_qp vss rppd w=0.5u l=9.5u b=0
XRP4QP  vbp    p4_qp vss rppd w=0.5u l=9.5u b=0
XMN4QP  s4_qp  n4_qp vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMP4QP  s4_qp  p4_qp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XCNFQP  s4_qp  n5_qp cap_cmim w=14.3u l=14.3u
XCPFQP  s4_qp  p5_qp cap_cmim w=21.2u l=21.2u
XRNFQP  top_qp n5_qp vss rppd w=0.5u l=9.5u b=0
XRPFQP  vbf    p5_qp vss rppd w=0.5u l=9.5u b=0
XMOFQP  n5_qp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNFQP  top_qp n5_qp vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMPFQP  top_qp p5_qp vlo vlo sg13_lv_pmos w=40u l=0.13u ng=20
XCSQP   top_qp lq_p  cap_cmim w=29.7u l=29.7u
XRDQP   lq_p   vss   vss rppd w=0.5u l=19u b=0

* chain lq_n, as li_p
XCN1QN  pre_q270 n1_qn cap_cmim w=10u l=10u
XCP1QN  pre_q270 p1_qn cap_cmim w=10u l=10u
XRN1QN  s1_qn  n1_qn vss rppd w=0.5u l=9.5u b=0
XRP1QN  vbp    p1_qn vss rppd w=0.5u l=9.5u b=0
XMN1QN  s1_qn  n1_qn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1QN  s1_qn  p1_qn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XCN2QN  s1_qn  n2_qn cap_cmim w=10u l=10u
XCP2QN  s1_qn  p2_qn cap_cmim w=10.6u l=10.6u
XRN2QN  s2_qn  n2_qn vss rppd w=0.5u l=9.5u b=0
XRP2QN  vbp    p2_qn vss rppd w=0.5u l=9.5u b=0
XMN2QN  s2_qn  n2_qn vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2QN  s2_qn  p2_qn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XCN3QN  s2_qn  n3_qn cap_cmim w=10.1u l=10.1u
XCP3QN  s2_qn  p3_qn cap_cmim w=13.4u l=13.4u
XRN3QN  s3_qn  n3_qn vss rppd w=0.5u l=9.5u b=0
XRP3QN  vbp    p3_qn vss rppd w=0.5u l=9.5u b=0
XMN3QN  s3_qn  n3_qn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMP3QN  s3_qn  p3_qn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XCN4QN  s3_qn  n4_qn cap_cmim w=12.4u l=12.4u
XCP4QN  s3_qn  p4_qn cap_cmim w=16.4u l=16.4u
XRN4QN  s4_qn  n4_qn vss rppd w=0.5u l=9.5u b=0
XRP4QN  vbp    p4_qn vss rppd w=0.5u l=9.5u b=0
XMN4QN  s4_qn  n4_qn vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMP4QN  s4_qn  p4_qn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XCNFQN  s4_qn  n5_qn cap_cmim w=14.3u l=14.3u
XCPFQN  s4_qn  p5_qn cap_cmim w=21.2u l=21.2u
XRNFQN  top_qn n5_qn vss rppd w=0.5u l=9.5u b=0
XRPFQN  vbf    p5_qn vss rppd w=0.5u l=9.5u b=0
XMOFQN  n5_qn vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
XMNFQN  top_qn n5_qn vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMPFQN  top_qn p5_qn vlo vlo sg13_lv_pmos w=40u l=0.13u ng=20
XCSQN   top_qn lq_n  cap_cmim w=29.7u l=29.7u
XRDQN   lq_n   vss   vss rppd w=0.5u l=19u b=0

* ------------------------------------------------------------------
* Holders
* ------------------------------------------------------------------
* Weak cross-coupled pairs on the final-stage drivers (1/12 of stage 4),
* where the complementary edges are aligned last before the big stage.
* Stage 4 is driven rail to rail even by a 0.15 V LO, so the pairs never
* fight a small signal. Their DC pull is less than the self-bias of
* stage 4, so they hold no state of their own.
XHNIP   s4_in  s4_ip vss vss sg13_lv_nmos w=1u l=0.13u
XHPIP   s4_in  s4_ip vdd vdd sg13_lv_pmos w=2u l=0.13u
XHNIN   s4_ip  s4_in vss vss sg13_lv_nmos w=1u l=0.13u
XHPIN   s4_ip  s4_in vdd vdd sg13_lv_pmos w=2u l=0.13u
XHNQP   s4_qn  s4_qp vss vss sg13_lv_nmos w=1u l=0.13u
XHPQP   s4_qn  s4_qp vdd vdd sg13_lv_pmos w=2u l=0.13u
XHNQN   s4_qp  s4_qn vss vss sg13_lv_nmos w=1u l=0.13u
XHPQN   s4_qp  s4_qn vdd vdd sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
* divider tops and the routes to the quad ports
Xwire_tip  top_ip vss cparasitic c=5f
Xwire_tin  top_in vss cparasitic c=5f
Xwire_tqp  top_qp vss cparasitic c=5f
Xwire_tqn  top_qn vss cparasitic c=5f
Xwire_lip  li_p   vss cparasitic c=15f
Xwire_lin  li_n   vss cparasitic c=15f
Xwire_lqp  lq_p   vss cparasitic c=15f
Xwire_lqn  lq_n   vss cparasitic c=15f

.ends lo_buffer
