loifmixer model bench, comparator decisions at set input differences
* ------------------------------------------------------------------
* comparator.sp  eight comparators, each with its own input difference
* ------------------------------------------------------------------
* Each comparator is its own instance, so each draws its own mismatch. The
* bench sets offset0 to offset7 (mV) at every bisection step.

.param offset0=0 offset1=0 offset2=0 offset3=0 offset4=0 offset5=0 offset6=0 offset7=0
.param if_drop=0.44

Vdd  vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
Rclk clk_src clk 50
Vstop stop 0 0
Vcm  cm 0 {vdd - if_drop}

Xcomp0 vdd 0 in_p0 in_n0 clk stop comp0 strongarm
Vin_p0 in_p0 cm DC {offset0 / 2e3}
Vin_n0 in_n0 cm DC {-offset0 / 2e3}
Xcomp1 vdd 0 in_p1 in_n1 clk stop comp1 strongarm
Vin_p1 in_p1 cm DC {offset1 / 2e3}
Vin_n1 in_n1 cm DC {-offset1 / 2e3}
Xcomp2 vdd 0 in_p2 in_n2 clk stop comp2 strongarm
Vin_p2 in_p2 cm DC {offset2 / 2e3}
Vin_n2 in_n2 cm DC {-offset2 / 2e3}
Xcomp3 vdd 0 in_p3 in_n3 clk stop comp3 strongarm
Vin_p3 in_p3 cm DC {offset3 / 2e3}
Vin_n3 in_n3 cm DC {-offset3 / 2e3}
Xcomp4 vdd 0 in_p4 in_n4 clk stop comp4 strongarm
Vin_p4 in_p4 cm DC {offset4 / 2e3}
Vin_n4 in_n4 cm DC {-offset4 / 2e3}
Xcomp5 vdd 0 in_p5 in_n5 clk stop comp5 strongarm
Vin_p5 in_p5 cm DC {offset5 / 2e3}
Vin_n5 in_n5 cm DC {-offset5 / 2e3}
Xcomp6 vdd 0 in_p6 in_n6 clk stop comp6 strongarm
Vin_p6 in_p6 cm DC {offset6 / 2e3}
Vin_n6 in_n6 cm DC {-offset6 / 2e3}
Xcomp7 vdd 0 in_p7 in_n7 clk stop comp7 strongarm
Vin_p7 in_p7 cm DC {offset7 / 2e3}
Vin_n7 in_n7 cm DC {-offset7 / 2e3}

.save v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 48n 0 20p
wrdata model_comp.dat v(comp0) v(comp1) v(comp2) v(comp3) v(comp4) v(comp5) v(comp6) v(comp7)
.endc
.end
