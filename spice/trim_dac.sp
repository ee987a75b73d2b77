* ------------------------------------------------------------------
* trim_dac.sp  6-bit sign-magnitude IF offset DAC
* ------------------------------------------------------------------

* ==================================================================
* Logic
* ==================================================================
* Minimum gates: each drives under 10 fF (about 30 ps at tt), against
* the 10 ns the code has to settle.

.subckt dac_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends dac_inv

.subckt dac_nor a b y vdd vss
XMPA mid a   vdd vdd sg13_lv_pmos w=1.68u l=0.13u
XMPB y   b   mid vdd sg13_lv_pmos w=1.68u l=0.13u
XMNA y   a   vss vss sg13_lv_nmos w=0.42u l=0.13u
XMNB y   b   vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends dac_nor

* ==================================================================
* Cascode gate driver
* ==================================================================
* en high puts the gate on vbc (cascode conducts), en low on vdd. The
* nMOS to vbc works at every corner because vbc sits a pMOS diode drop
* (0.56 to 0.75 V) below vdd. It is strong and the pull-up weak and long,
* so the new path conducts before the old one lets go and the cell's
* source never leaves saturation.

.subckt dac_drive en g vdd vss vbc
XMPU g en vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMTN g en vbc vss sg13_lv_nmos w=1u    l=0.13u
.ends dac_drive

* ==================================================================
* Steering decode for one bit
* ==================================================================
* Bit on: inject on the side picked by sign (sign low: if_p). Bit off:
* dump to vss.

.subckt dac_steer bit sign_t sign_b gp gn gd vdd vss vbc
XIB  bit  bitb vdd vss dac_inv

XNP  bitb sign_t enp vdd vss dac_nor
XNN  bitb sign_b enn vdd vss dac_nor

XDP  enp  gp vdd vss vbc dac_drive
XDN  enn  gn vdd vss vbc dac_drive
XDD  bitb gd vdd vss vbc dac_drive
.ends dac_steer

* ==================================================================
* Current cells
* ==================================================================
* One cell per bit, its devices n unit fingers wide, so each bit draws its
* own mismatch at the area of n units. The unit source is two 5 um fingers
* at L 1 um, deep enough in weak inversion to keep 1% of its current at
* about 0.12 V source-drain. The cascodes are wide at minimum L, so they need
* little drain-source voltage and carry a small gate charge. The stack needs
* 0.19 to 0.21 V. Exactly one of the three cascodes conducts, so the source
* stays in saturation at every code.

.subckt dac_cell vdd vss vbp gp gn gd if_p if_n n=1
* source, 2.5 uA at gm/ID 18, 10 um2 for 1.3% sigma
XMS  x    vbp vdd vdd sg13_lv_pmos w={10u*n} l=1u    ng={2*n}
* cascodes, 3 um a unit at gm/ID 21
XMCP if_p gp  x   vdd sg13_lv_pmos w={3u*n}  l=0.13u ng={n}
XMCN if_n gn  x   vdd sg13_lv_pmos w={3u*n}  l=0.13u ng={n}
XMCD vss  gd  x   vdd sg13_lv_pmos w={3u*n}  l=0.13u ng={n}
.ends dac_cell

* half cell, one finger of the unit source and half a unit cascode
.subckt dac_half vdd vss vbp gp gn gd if_p if_n
XMS  x    vbp vdd vdd sg13_lv_pmos w=5u   l=1u
XMCP if_p gp  x   vdd sg13_lv_pmos w=1.5u l=0.13u
XMCN if_n gn  x   vdd sg13_lv_pmos w=1.5u l=0.13u
XMCD vss  gd  x   vdd sg13_lv_pmos w=1.5u l=0.13u
.ends dac_half

* ==================================================================
* DAC
* ==================================================================

.subckt trim_dac vdd vss if_p if_n sign half m0 m1 m2 m3 m4 vbp vbc

* sign buffer
XISB sign  signb vdd vss dac_inv
XIST signb signt vdd vss dac_inv

* decode and drive
XS4 m4   signt signb gp4 gn4 gd4 vdd vss vbc dac_steer
XS3 m3   signt signb gp3 gn3 gd3 vdd vss vbc dac_steer
XS2 m2   signt signb gp2 gn2 gd2 vdd vss vbc dac_steer
XS1 m1   signt signb gp1 gn1 gd1 vdd vss vbc dac_steer
XS0 m0   signt signb gp0 gn0 gd0 vdd vss vbc dac_steer
XSH half signt signb gph gnh gdh vdd vss vbc dac_steer

* binary cells, each bit a separate instance
XC4 vdd vss vbp gp4 gn4 gd4 if_p if_n dac_cell n=16
XC3 vdd vss vbp gp3 gn3 gd3 if_p if_n dac_cell n=8
XC2 vdd vss vbp gp2 gn2 gd2 if_p if_n dac_cell n=4
XC1 vdd vss vbp gp1 gn1 gd1 if_p if_n dac_cell n=2
XC0 vdd vss vbp gp0 gn0 gd0 if_p if_n dac_cell n=1
XCH vdd vss vbp gph gnh gdh if_p if_n dac_half

.ends trim_dac
