* ------------------------------------------------------------------
* tank_coil.sp  Lumped tank coil, Q 10 at 5.5 GHz
* ------------------------------------------------------------------

* Ideal inductor with series loss. It models an off-core coil, because the
* PDK has no inductor model.
.subckt tank_coil a b
* 7 nH, the floor, centres the extracted tank node at 5.5 GHz
.param lcoil=7n
.param rcoil={2*3.14159265*5.5e9*lcoil/10}
L1 a m {lcoil}
R1 m b {rcoil}
.ends tank_coil
