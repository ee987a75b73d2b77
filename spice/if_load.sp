* ------------------------------------------------------------------
* if_load.sp  IF load resistors and pole capacitor
* ------------------------------------------------------------------

.subckt if_load vdd if_p if_n vss

* load, 800 ohm each
XRP vdd if_p vss rppd w=4u l=12.1u b=0
XRN vdd if_n vss rppd w=4u l=12.1u b=0

* differential pole capacitor, 0.58 pF
XCD if_p if_n cap_cmim w=19.7u l=19.7u

.ends if_load
