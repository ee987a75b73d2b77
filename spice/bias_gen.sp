* ------------------------------------------------------------------
* bias_gen.sp  Mirror bias generator from the reference current
* ------------------------------------------------------------------

.subckt bias_gen vdd vss iref vb_gm vcm_ref vbn vbp vbc

* ------------------------------------------------------------------
* Cascode gate bias
* ------------------------------------------------------------------
* A resistor-fed diode needs no start-up and puts the mirror drains near
* 0.2 V, so every mirror output reaches down to the lowest net it sinks.
XRCN    vdd vcn vss rppd w=0.5u l=80u b=0
XMCN    vcn vcn vss vss sg13_lv_nmos w=1u l=2u

* ------------------------------------------------------------------
* Reference input, 50 uA
* ------------------------------------------------------------------
* low-voltage cascode mirror, unit 10 uA = w 3 um, gm/ID 12
XMREFC  iref vcn nref vss sg13_lv_nmos w=15u l=0.5u ng=20
XMREF   nref iref vss vss sg13_lv_nmos w=15u l=1u ng=20

* ------------------------------------------------------------------
* IF common-mode reference
* ------------------------------------------------------------------
* 55 uA through ten load units (8 kohm) drops 0.44 V. Each unit is the
* load resistor of if_load, same width and orientation.
XRU0    vdd    ru1     vss rppd w=4u l=12.1u b=0
XRU1    ru1    ru2     vss rppd w=4u l=12.1u b=0
XRU2    ru2    ru3     vss rppd w=4u l=12.1u b=0
XRU3    ru3    ru4     vss rppd w=4u l=12.1u b=0
XRU4    ru4    ru5     vss rppd w=4u l=12.1u b=0
XRU5    ru5    ru6     vss rppd w=4u l=12.1u b=0
XRU6    ru6    ru7     vss rppd w=4u l=12.1u b=0
XRU7    ru7    ru8     vss rppd w=4u l=12.1u b=0
XRU8    ru8    ru9     vss rppd w=4u l=12.1u b=0
XRU9    ru9    vcm_ref vss rppd w=4u l=12.1u b=0
XMCMC   vcm_ref vcn ncm vss sg13_lv_nmos w=16.5u l=0.5u ng=22
XMCM    ncm    iref    vss vss sg13_lv_nmos w=16.5u l=1u ng=22
XCCM    vcm_ref vdd cap_cmim w=26u l=26u

* ------------------------------------------------------------------
* pMOS mirror, 10 uA in
* ------------------------------------------------------------------
XMPSC   pref   vcn  nps vss sg13_lv_nmos w=3u l=0.5u ng=4
XMPS    nps    iref vss vss sg13_lv_nmos w=3u l=1u ng=4
XMP0    pref   pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* gm stage replica, one finger of the gm device at 70 uA
* The replica sits at VDS = VGS while the gm device sees VDD, so its
* current is set 1:21 rather than 1:16 to land at 1.5 mA a side.
XMPGM   vb_gm  pref vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14
XMGM    vb_gm  vb_gm vss vss sg13_lv_nmos w=4.625u l=0.2u

* cm_loop tail reference, 10 uA
XMPN    vbn    pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMN     vbn    vbn  vss vss sg13_lv_nmos w=3u l=1u ng=4

* ------------------------------------------------------------------
* DAC references, bypassed to vdd
* ------------------------------------------------------------------
* vbp is four cascoded copies of the DAC unit cell at 2.5 uA each, so the
* reference source sits at the cells' source-drain voltage. vbc is a diode
* of the cascode's length at twenty times the cascodes' current density, which
* leaves 0.15 to 0.20 V across the cell source. A wider diode starves the
* source and a narrower one wastes headroom (design notes 1.13).
XMBPA   n1  vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMBPB   n1  vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMBPC   n1  vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMBPD   n1  vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMBCA   vbp vbc n1  vdd sg13_lv_pmos w=3u  l=0.13u
XMBCB   vbp vbc n1  vdd sg13_lv_pmos w=3u  l=0.13u
XMBCC   vbp vbc n1  vdd sg13_lv_pmos w=3u  l=0.13u
XMBCD   vbp vbc n1  vdd sg13_lv_pmos w=3u  l=0.13u
XMBVC   vbc vbc vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* sinks, 10 uA for vbp and 20 uA for vbc
XMSPC   vbp vcn  nsp vss sg13_lv_nmos w=3u l=0.5u ng=4
XMSP    nsp iref vss vss sg13_lv_nmos w=3u l=1u ng=4
XMSCC   vbc vcn  nsc vss sg13_lv_nmos w=6u l=0.5u ng=8
XMSC    nsc iref vss vss sg13_lv_nmos w=6u l=1u ng=8

* The bypasses start at 0 V and the sinks slew them down at power-up, so
* they are kept at 1 pF to bring both nets up within about 80 ns.
XCBP    vbp vdd cap_cmim w=25.8u l=25.8u
XCBC    vbc vdd cap_cmim w=25.8u l=25.8u

.ends bias_gen
