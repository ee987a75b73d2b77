* ------------------------------------------------------------------
* lo_polyphase.sp  Two-stage RC polyphase for the LO quadrature
* ------------------------------------------------------------------

.subckt lo_polyphase lo_p lo_n ph0 ph90 ph180 ph270 vss

* ph90 lags ph0 by 90 degrees, ph180 lags ph90 and ph270 lags ph180. Each
* node of a stage takes its resistor from the input of its own phase and
* its capacitor from the input of the next lagging phase. The poles sit
* either side of 5.48 GHz (geometric mean 5.42 GHz), so the quadrature
* error before mismatch stays under 0.3 degree while RC moves -20 to +20 %
* over the corners.

* ------------------------------------------------------------------
* Stage 1, pole 4.7 GHz
* ------------------------------------------------------------------
* The 0 and 90 degree inputs are both lo_p and the 180 and 270 degree
* inputs both lo_n.

* 200 ohm, w 8 um for 0.25 % mismatch
XR1A    lo_p a0    vss rppd w=8u l=5.9u b=0
XR1B    lo_p a90   vss rppd w=8u l=5.9u b=0
XR1C    lo_n a180  vss rppd w=8u l=5.9u b=0
XR1D    lo_n a270  vss rppd w=8u l=5.9u b=0

* 169 fF, 0.1 % mismatch
XC1A    lo_p a0    cap_cmim w=10.55u l=10.55u
XC1B    lo_n a90   cap_cmim w=10.55u l=10.55u
XC1C    lo_n a180  cap_cmim w=10.55u l=10.55u
XC1D    lo_p a270  cap_cmim w=10.55u l=10.55u

* ------------------------------------------------------------------
* Stage 2, pole 6.2 GHz
* ------------------------------------------------------------------
* Three times the impedance of stage 1, so it loads stage 1 lightly and
* the input stays near 130 ohm differential.

* 600 ohm, 0.27 % mismatch
XR2A    a0    ph0   vss rppd w=4u l=9u b=0
XR2B    a90   ph90  vss rppd w=4u l=9u b=0
XR2C    a180  ph180 vss rppd w=4u l=9u b=0
XR2D    a270  ph270 vss rppd w=4u l=9u b=0

* 42.5 fF, 0.2 % mismatch
XC2A    a90   ph0   cap_cmim w=5.27u l=5.27u
XC2B    a180  ph90  cap_cmim w=5.27u l=5.27u
XC2C    a270  ph180 cap_cmim w=5.27u l=5.27u
XC2D    a0    ph270 cap_cmim w=5.27u l=5.27u

* Each output loses about 2 mV of LO for every femtofarad added to it. The
* 0.2 V floor at tt leaves about 25 fF a phase for wiring beyond the
* pre-amplifier gate.

.ends lo_polyphase
