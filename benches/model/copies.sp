loifmixer model bench, IF offset of whole circuits at code zero
* ------------------------------------------------------------------
* copies.sp  four whole circuits, LO and RF terminated
* ------------------------------------------------------------------
* Each copy draws its own mismatch, so the spread of their IF offsets is
* the offset sigma before trim.

.include spice/tank_coil.sp
.include spice/loifmixer.sp

Vdd   vdd 0 {vdd}
Vclk  clk 0 0
Vstop stop 0 {vdd}
Vzero zero 0 0
Vrst  rst_n 0 {vdd}

Xcopy0 vdd 0 zero zero zero zero if_p0 if_n0 iref0 rst_n clk stop comp0
+ zero zero zero zero zero zero zero loifmixer
Iref0 vdd iref0 DC 50u
Xcopy1 vdd 0 zero zero zero zero if_p1 if_n1 iref1 rst_n clk stop comp1
+ zero zero zero zero zero zero zero loifmixer
Iref1 vdd iref1 DC 50u
Xcopy2 vdd 0 zero zero zero zero if_p2 if_n2 iref2 rst_n clk stop comp2
+ zero zero zero zero zero zero zero loifmixer
Iref2 vdd iref2 DC 50u
Xcopy3 vdd 0 zero zero zero zero if_p3 if_n3 iref3 rst_n clk stop comp3
+ zero zero zero zero zero zero zero loifmixer
Iref3 vdd iref3 DC 50u

.save v(if_p0) v(if_n0) v(if_p1) v(if_n1) v(if_p2) v(if_n2) v(if_p3) v(if_n3)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1n 40n
wrdata model_copies.dat v(if_p0) v(if_n0) v(if_p1) v(if_n1) v(if_p2) v(if_n2) v(if_p3) v(if_n3)
.endc
.end
