loifmixer lo_polyphase block bench, LO phases and sequence rejection
* ------------------------------------------------------------------
* lo_polyphase.sp  Polyphase phases, amplitude and input impedance
* ------------------------------------------------------------------
* The network is linear, so one AC run over 4.9 to 6.1 GHz gives every
* figure. The LO source is 0 dBm available from 100 ohm, two 50 ohm halves
* of 0.4472 V open-circuit peak in antiphase, so the AC magnitudes are peak
* volts of the fundamental. 121 points put 5.48 GHz exactly on point 58.

Vdd   vdd  0 {vdd}
Vbias bias 0 0.55

* ------------------------------------------------------------------
* LO source
* ------------------------------------------------------------------
Vlop  src_p 0 DC 0 AC 0.4472 0
Vlon  src_n 0 DC 0 AC 0.4472 180
Rsp   src_p lo_p 50
Rsn   src_n lo_n 50

Xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 lo_polyphase

* ------------------------------------------------------------------
* Pre-amplifier inputs
* ------------------------------------------------------------------
* Each phase sees a stand-in for one pre-amplifier input: a 0.5 pF DC
* block into an nMOS gate held at 0.55 V through 10 kohm.
XCC0    ph0   g0   cap_cmim w=18u l=18u
XCC90   ph90  g90  cap_cmim w=18u l=18u
XCC180  ph180 g180 cap_cmim w=18u l=18u
XCC270  ph270 g270 cap_cmim w=18u l=18u
XRB0    bias  g0   0 rppd w=0.5u l=19.2u b=0
XRB90   bias  g90  0 rppd w=0.5u l=19.2u b=0
XRB180  bias  g180 0 rppd w=0.5u l=19.2u b=0
XRB270  bias  g270 0 rppd w=0.5u l=19.2u b=0
XM0     vdd   g0   0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XM90    vdd   g90  0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XM180   vdd   g180 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XM270   vdd   g270 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

.control
set num_threads=1
save v(ph0) v(ph90) v(ph180) v(ph270) v(lo_p) v(lo_n) i(vlop)
ac lin 121 4.9e9 6.1e9

* ------------------------------------------------------------------
* Sequences over the band
* ------------------------------------------------------------------
* With ph90 lagging ph0 the wanted sequence is v(phK) * j^K summed.
let wanted   = v(ph0) + j(v(ph90)) - v(ph180) - j(v(ph270))
let unwanted = v(ph0) - j(v(ph90)) - v(ph180) + j(v(ph270))
let rejection = db(wanted / unwanted)
let sequence_rejection_db = vecmin(rejection)

* ------------------------------------------------------------------
* Figures at 5.48 GHz
* ------------------------------------------------------------------
let k = 58
if abs(frequency[k] - 5.48e9) > 1e3
  echo "lo_polyphase: 5.48 GHz is not on the sweep"
  quit 1
end

let ph0_v   = mag(v(ph0)[k])
let ph90_v  = mag(v(ph90)[k])
let ph180_v = mag(v(ph180)[k])
let ph270_v = mag(v(ph270)[k])

* phase of each output turned back onto the ph0 grid point, in degrees
let rotated = vector(4)
let rotated[0] = 0
let rotated[1] = 180 / pi * ph(j(v(ph90)[k]) / v(ph0)[k])
let rotated[2] = 180 / pi * ph(-v(ph180)[k] / v(ph0)[k])
let rotated[3] = 180 / pi * ph(-j(v(ph270)[k]) / v(ph0)[k])
let deviation = abs(rotated - mean(rotated))
let quad_error_deg = vecmax(deviation)
let ph90_lag_deg = 180 / pi * ph(v(ph0)[k] / v(ph90)[k])

let zin = (v(lo_p)[k] - v(lo_n)[k]) / (-i(vlop)[k])
let zin_ohm = mag(zin)

echo "ph0_v = $&ph0_v"
echo "ph90_v = $&ph90_v"
echo "ph180_v = $&ph180_v"
echo "ph270_v = $&ph270_v"
echo "quad_error_deg = $&quad_error_deg"
echo "ph90_lag_deg = $&ph90_lag_deg"
echo "sequence_rejection_db = $&sequence_rejection_db"
echo "zin_ohm = $&zin_ohm"
.endc

.end
