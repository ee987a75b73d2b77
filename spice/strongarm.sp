* ------------------------------------------------------------------
* strongarm.sp  StrongARM comparator with SR output latch
* ------------------------------------------------------------------

* ==================================================================
* Gates
* ==================================================================

.subckt sa_inv a y vdd vss wn=0.42u wp=0.84u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends sa_inv

.subckt sa_nand a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XMNA y a mid vss sg13_lv_nmos w=0.84u l=0.13u
XMNB mid b vss vss sg13_lv_nmos w=0.84u l=0.13u
.ends sa_nand

.subckt sa_nor a b y vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=1.68u l=0.13u
XMPB y   b mid vdd sg13_lv_pmos w=1.68u l=0.13u
XMNA y   a vss vss sg13_lv_nmos w=0.42u l=0.13u
XMNB y   b vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends sa_nor

* ==================================================================
* Comparator
* ==================================================================

.subckt strongarm vdd vss in_p in_n clk stop comp

* clock gate, ck high evaluates
XIS  stop  stopb vdd vss sa_inv
XNC  clk   stopb ckb vdd vss sa_nand
* ck drives the tail and four precharge gates (about 20 fF), 60 ps at tt
XIC  ckb   ck    vdd vss sa_inv wn=1u wp=2u

* tail
* A weak tail makes the pair integrate longer before the latch fires.
* The extra gain keeps the latch offset under 1 mV at the input, and
* 1 mV still resolves in 3.2 ns at ss_cold.
XMT  tail  ck    vss   vss sg13_lv_nmos w=0.5u l=0.5u

* input pair, 24 um2 each, 0.8 mV sigma a device (3.9 mV um),
* 45 uA each and gm/ID about 9 as evaluation starts (tail 90 uA)
XM1  dp    in_p  tail  vss sg13_lv_nmos w=24u  l=1u
XM2  dn    in_n  tail  vss sg13_lv_nmos w=24u  l=1u

* regenerative pair, nMOS at 3.2 um2 for matching
XM3  outn  outp  dp    vss sg13_lv_nmos w=4u   l=0.8u
XM4  outp  outn  dn    vss sg13_lv_nmos w=4u   l=0.8u
XM5  outn  outp  vdd   vdd sg13_lv_pmos w=2u   l=0.26u
XM6  outp  outn  vdd   vdd sg13_lv_pmos w=2u   l=0.26u

* precharge while ck is low
XM7  outn  ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XM8  outp  ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XM9  dp    ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
XM10 dn    ck    vdd   vdd sg13_lv_pmos w=1u   l=0.13u

* ==================================================================
* Output latch
* ==================================================================
* Both outputs precharge high, so the latch holds through precharge.
* Equal inverter loads keep the regenerative nodes balanced.

XISP outn  set   vdd vss sa_inv
XIRS outp  reset vdd vss sa_inv
XNQ  reset qb    q   vdd vss sa_nor
XNQB set   q     qb  vdd vss sa_nor
XIO  qb    comp  vdd vss sa_inv wn=0.84u wp=1.68u

.ends strongarm
