* ------------------------------------------------------------------
* lo_rail.sp  Regulated rail for the LO buffer's final stages
* ------------------------------------------------------------------

* ==================================================================
* Regulator
* ==================================================================
* The divider tap and the OTA's feedback input are separate ports, so the
* block bench can open the loop between them. lo_rail joins them.

.subckt lo_rail_loop vdd vss iref vlo tap fb

* ------------------------------------------------------------------
* Copies of iref
* ------------------------------------------------------------------
* XMRP is a full copy of the 5 um reference diode. A 1 um copy gives 8.0,
* 9.0 and 9.8 uA at ss_cold, tt and ff_hot from its narrow-width threshold
* shift, and would carry that into vlo.
XMRC    pb    vcn   nr    vss  sg13_lv_nmos w=40u  l=1u   ng=4
XMRP    nr    iref  vss   vss  sg13_lv_nmos w=5u   l=1u
XMRK    pc    iref  vss   vss  sg13_lv_nmos w=0.5u l=1u
XMRB    vb    iref  vss   vss  sg13_lv_nmos w=0.5u l=1u

* XMRC gate, two diodes on 5 uA, started through XRCS
* XMCL sits near the reference diode's VGS and XMCU near XMRC's, so XMRP
* keeps 50 to 90 mV below the diode's VDS at every corner. Its current
* then stays within 1 % of 48.5 uA, and VDD moves vlo by 1.2 % from 1.08
* to 1.32 V.
XMPN    pnc   pb    vdd   vdd  sg13_lv_pmos w=16u  l=2u
XMPNC   vcn   pc    pnc   vdd  sg13_lv_pmos w=4u   l=0.5u
XRCS    vdd   vcn   vss   rppd w=0.5u l=400u b=0
XMCU    vcn   vcn   ncl   vss  sg13_lv_nmos w=16u  l=1u
XMCL    ncl   ncl   vss   vss  sg13_lv_nmos w=1u   l=1u

* pMOS cascode mirror, 4.9 uA units at gm/ID 13
XMPB    pbc   pb    vdd   vdd  sg13_lv_pmos w=160u l=2u   ng=10
XMPBC   pb    pc    pbc   vdd  sg13_lv_pmos w=40u  l=0.5u ng=4
XMPV    pvc   pb    vdd   vdd  sg13_lv_pmos w=16u  l=2u
XMPVC   vref  pc    pvc   vdd  sg13_lv_pmos w=4u   l=0.5u
XMPC    pc    pc    vdd   vdd  sg13_lv_pmos w=0.6u l=0.5u

* The mirror gate is bypassed to vdd, so the copies hold their current
* against the supply tone.
XCPB    vdd   pb    cap_cmim w=26u l=26u

* ------------------------------------------------------------------
* Reference and divider
* ------------------------------------------------------------------
* One 14.8 kohm rppd unit throughout, so vlo is three times vref and
* follows the sheet resistance alone.
* vref, 4.9 uA through four units
* XCV sets a 60 ns soft start. A faster vref lets the loop wind up while
* the reservoir charges, and vlo then overshoots by 60 mV.
XRV1    vref  rv1   vss   rppd w=1u l=56.7u b=0
XRV2    rv1   rv2   vss   rppd w=1u l=56.7u b=0
XRV3    rv2   rv3   vss   rppd w=1u l=56.7u b=0
XRV4    rv3   vss   vss   rppd w=1u l=56.7u b=0
XCV     vref  vss   cap_cmim w=26u l=26u

* divider, 4.9 uA, tap at a third of vlo
XRD1    vlo   rd1   vss   rppd w=1u l=56.7u b=0
XRD2    rd1   rd2   vss   rppd w=1u l=56.7u b=0
XRD3    rd2   rd3   vss   rppd w=1u l=56.7u b=0
XRD4    rd3   rd4   vss   rppd w=1u l=56.7u b=0
XRD5    rd4   rd5   vss   rppd w=1u l=56.7u b=0
XRD6    rd5   rd6   vss   rppd w=1u l=56.7u b=0
XRD7    rd6   rd7   vss   rppd w=1u l=56.7u b=0
XRD8    rd7   tap   vss   rppd w=1u l=56.7u b=0
XRD9    tap   rd9   vss   rppd w=1u l=56.7u b=0
XRD10   rd9   rd10  vss   rppd w=1u l=56.7u b=0
XRD11   rd10  rd11  vss   rppd w=1u l=56.7u b=0
XRD12   rd11  vss   vss   rppd w=1u l=56.7u b=0

* ------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------
* input pair, 5.1 uA each at gm/ID 12, own n-well for the tail's headroom
* at 1.08 V
XMPT    tail  pb    vdd   vdd  sg13_lv_pmos w=32u  l=2u ng=2
XM1     da    fb    tail  tail sg13_lv_pmos w=6u   l=1u
XM2     dd    vref  tail  tail sg13_lv_pmos w=6u   l=1u

* nMOS loads
* XMN1 mirrors XMN2 through RB at DC, so the OTA has the gain of a
* mirror-loaded pair there. Above the 0.55 MHz corner of RB and CC its gate
* follows da and it is a diode, so da stays a low-impedance node and the
* reservoir keeps the dominant pole.
XMN2    dd    dd    vss   vss  sg13_lv_nmos w=1.5u l=1u
XMN1    da    nb    vss   vss  sg13_lv_nmos w=1.5u l=1u
XRB     dd    nb    vss   rppd w=0.5u l=288u b=0
XCC     da    nb    cap_cmim w=36.5u l=36.5u

* gate driver, 4.7 times XMN1, 16 uA standing plus 1/200 of the load
* XMPG keeps XMNO near XMN1's operating point from no load to full load,
* so CC holds little voltage between da and nb and the diode action above
* the corner is not offset. XMNO's width puts da within about 10 mV of dd at
* 3.5 mA at every corner, so the charge CC takes during start-up leaves
* no slow tail on vlo.
XMNO    gate  da    vss   vss  sg13_lv_nmos w=7u   l=1u
XMPG    gate  pb    vdd   vdd  sg13_lv_pmos w=48u  l=2u ng=3

* ------------------------------------------------------------------
* Pass device and its replica
* ------------------------------------------------------------------
* pass device, 3.5 mA at VSG 0.73 V and VSD 0.15 V at ss_cold
XMP     vlo   gate  vdd   vdd  sg13_lv_pmos w=300u l=0.13u ng=30

* MD is 1/200 of the pass device, 18 uA at 3.5 mA. MC holds its drain near
* vlo, so MD sits at the pass device's VSD and the copy ratio holds in
* triode at 1.08 V. Where VSG is below the headroom, MC drops into triode
* and MD becomes a plain diode. MD, and with it the gate, is referred to
* vdd, so the gate follows the supply tone.
XMD     kd    gate  vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u
XMC     gate  vb    kd    vdd  sg13_lv_pmos w=8u   l=0.5u
XMBD    vb    vb    vlo   vdd  sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------
* Reservoir, 240 pF in 16 plates of 100 um, 0.16 mm2
* ------------------------------------------------------------------
* The dominant pole of the loop. A 3.5 mA spike train at 10.96 GHz leaves
* about 1 mV of ripple, and the plates set the rejection of the 30 MHz
* tone at 1.08 V, where the pass device's gds is I/0.2 V.
XC1     vlo   vss   cap_cmim w=100u l=100u
XC2     vlo   vss   cap_cmim w=100u l=100u
XC3     vlo   vss   cap_cmim w=100u l=100u
XC4     vlo   vss   cap_cmim w=100u l=100u
XC5     vlo   vss   cap_cmim w=100u l=100u
XC6     vlo   vss   cap_cmim w=100u l=100u
XC7     vlo   vss   cap_cmim w=100u l=100u
XC8     vlo   vss   cap_cmim w=100u l=100u
XC9     vlo   vss   cap_cmim w=100u l=100u
XC10    vlo   vss   cap_cmim w=100u l=100u
XC11    vlo   vss   cap_cmim w=100u l=100u
XC12    vlo   vss   cap_cmim w=100u l=100u
XC13    vlo   vss   cap_cmim w=100u l=100u
XC14    vlo   vss   cap_cmim w=100u l=100u
XC15    vlo   vss   cap_cmim w=100u l=100u
XC16    vlo   vss   cap_cmim w=100u l=100u

.ends lo_rail_loop

* ==================================================================
* Rail
* ==================================================================

.subckt lo_rail vdd vss iref vlo

* reference diode of the LO path, 50 uA
XMREF iref iref vss vss sg13_lv_nmos w=5u l=1u

Xloop   vdd   vss   iref  vlo   fb    fb   lo_rail_loop

.ends lo_rail
