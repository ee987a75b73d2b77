* ------------------------------------------------------------------
* if_load.sp  IF load resistors and pole capacitor
* ------------------------------------------------------------------

.subckt if_load vdd if_p if_n vss

* load, 800 ohm each
XRP vdd if_p vss rppd w=4u l=12.1u b=0
XRN vdd if_n vss rppd w=4u l=12.1u b=0

* differential pole capacitor, 0.58 pF as two 0.29 pF halves
* The halves are antiparallel so that each IF line carries one bottom
* plate and the twins see the same plate parasitic.
XCDP if_p if_n cap_cmim w=13.9u l=13.9u
XCDN if_n if_p cap_cmim w=13.9u l=13.9u

.ends if_load
