* ------------------------------------------------------------------
* circuit.inc  whole circuit at code zero for the model's block runs
* ------------------------------------------------------------------
* Leaf cells come from the sign-off netlist. Every deck that includes this
* adds its own supply, RF, LO and reset sources.

.include spice/tank_coil.sp
.include spice/loifmixer.sp

Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref rst_n clk stop comp
+ sign half m0 m1 m2 m3 m4 loifmixer
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

Iref  vdd iref DC 50u
Vclk  clk  0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50
