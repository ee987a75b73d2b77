loifmixer lo_rail block bench, loop gain, start-up, supply tone and ripple
* ------------------------------------------------------------------
* lo_rail.sp  LO rail loop gain, start-up, supply tone and ripple
* ------------------------------------------------------------------
* Three copies of the rail. xdut carries the stand-in load and the supply
* tone, xramp starts from a VDD ramp, and xopen is the regulator inside the
* rail, lo_rail_loop, with its loop opened and its own reference diode.
*
* The loop is opened at the OTA's feedback input. 1 kH from the divider tap
* closes it at DC and opens it at AC, and the test signal enters the
* feedback input through 1 F. Cgate puts back on the tap the input
* device's gate (42 fF at tt) that the break takes off it, a pole near
* 100 MHz.
*
* The stand-in load is a DC sink of 3.5 mA and a pulsed current of zero
* mean at 10.96 GHz, twice the LO, so the rail delivers all 3.5 mA in 25 ps
* spikes of 12.8 mA as the final inverters draw it. The operating point
* sees the DC sink alone. The rejection of the 30 MHz tone is taken from
* the transient with this load, as the 30 MHz parts of vlo and VDD over
* three tone periods.
*
* The start-up load is a 250 ohm resistor, 3.5 mA at 0.87 V, because the
* inverters draw in proportion to the rail while it rises. An ideal sink
* would pull the empty rail negative.

.param idc=3.5m iopen=2m
.param f_spike=10.96G ipk=12.774m
.param f_tone=30meg a_tone=10m t_tone=150n

* ------------------------------------------------------------------
* Rail under the stand-in load and the supply tone
* ------------------------------------------------------------------
Vdd    vdd 0 DC {vdd} SIN({vdd} {a_tone} {f_tone} {t_tone})
Vrs    vrs 0 {vdd}
Iref   vrs iref DC 50u
Xdut   vdd 0 iref vlo lo_rail

Vload  vlo vlo_l 0
Idc    vlo_l 0 DC {idc}
Ispike vlo_l 0 PULSE(0 {ipk} 0 10p 10p 15p {1/f_spike})
Imean  0 vlo_l PWL(0 0 10p {idc})

* ------------------------------------------------------------------
* Rail from a VDD ramp of 1 ns
* ------------------------------------------------------------------
Vdd_r   vdd_r 0 PWL(0 0 1n {vdd})
Iref_r  vdd_r iref_r DC 50u
Xramp   vdd_r 0 iref_r vlo_r lo_rail
Rload_r vlo_r 0 250

* ------------------------------------------------------------------
* Regulator with the loop opened
* ------------------------------------------------------------------
Vdd_o   vdd_o 0 {vdd}
Iref_o  vdd_o iref_o DC 50u
XMREF_o iref_o iref_o 0 0 sg13_lv_nmos w=5u l=1u
Xopen   vdd_o 0 iref_o vlo_o tap_o fb_o lo_rail_loop
Iload_o vlo_o 0 DC {iopen}

Lbreak  tap_o fb_o 1k
Cgate   tap_o 0 42f
Cinj    fb_o inject 1
Vinject inject 0 DC 0 AC 1

.save v(vlo) v(vdd) i(vdd) i(vload) v(vlo_r) v(tap_o) v(inject)

.control
set num_threads=1

* ------------------------------------------------------------------
* DC at light and nominal load
* ------------------------------------------------------------------
alterparam idc=0.5m
reset
op
let vlo_light = v(vlo)
set vlo_light = "$&vlo_light"

alterparam idc=3.5m
reset
op
let vlo_v = v(vlo)
let headroom_v = v(vdd) - v(vlo)
print vlo_v headroom_v

* ------------------------------------------------------------------
* Loop gain at 0.5, 2 and 5 mA
* ------------------------------------------------------------------
set pm_worst = 1000
set ugf_worst = 1e12
foreach load 500u 2m 5m
  alterparam iopen = $load
  reset
  ac dec 40 10k 1g
  let loop = -v(tap_o)/v(inject)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let loop_ugf = -1
  meas ac loop_ugf when loop_db=0 fall=1
  if loop_ugf < 0
    echo "error: no loop gain crossing at $load"
    quit 1
  end
  let loop_ph_ugf = 1000
  meas ac loop_ph_ugf find loop_ph at=loop_ugf
  if loop_ph_ugf > 999
    echo "error: no loop phase at $load"
    quit 1
  end
  * margin folded into (-180, 180]
  let pm = 180 + loop_ph_ugf
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_deg_$load = $&pm"
  echo "ugf_hz_$load = $&loop_ugf"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if loop_ugf < $ugf_worst
    set ugf_worst = "$&loop_ugf"
  end
end
* worst over the loads, the lowest margin and the lowest crossing
echo "pm_deg = $pm_worst"
echo "ugf_hz = $ugf_worst"

* ------------------------------------------------------------------
* Switched load and supply tone
* ------------------------------------------------------------------
* The tone starts at 150 ns. Ripple and currents are read before it, over
* whole spike periods, and the tone over three of its periods after it.
tran 5p 350n 0 5p

let vmax = -1
let vmin = 10
meas tran vmax max v(vlo) from=100n to=110n
meas tran vmin min v(vlo) from=100n to=110n
if vmax < 0
  echo "error: no ripple window"
  quit 1
end
let ripple_mv = 1000*(vmax - vmin)

let vmean = -1
meas tran vmean avg v(vlo) from=100n to=150n
let droop_mv = 1000*($vlo_light - vmean)

* VDD current less the load, so it holds the OTA, mirrors and divider
let isupply = -1
let iload = -1
let idd = -i(vdd)
meas tran isupply avg idd from=100n to=150n
meas tran iload avg i(vload) from=100n to=150n
if isupply < 0
  echo "error: no supply current"
  quit 1
end
let ota_ua = 1e6*(isupply - iload)

* 30 MHz parts over three tone periods
let wt = 2*pi*30e6*time
let lo_c = v(vlo)*cos(wt)
let lo_s = v(vlo)*sin(wt)
let dd_c = v(vdd)*cos(wt)
let dd_s = v(vdd)*sin(wt)
let a_lo_c = 0
let a_lo_s = 0
let a_dd_c = 0
let a_dd_s = 0
meas tran a_lo_c integ lo_c from=250n to=350n
meas tran a_lo_s integ lo_s from=250n to=350n
meas tran a_dd_c integ dd_c from=250n to=350n
meas tran a_dd_s integ dd_s from=250n to=350n
let tone_dd = sqrt(a_dd_c^2 + a_dd_s^2)
if tone_dd < 1e-12
  echo "error: no supply tone"
  quit 1
end
let rejection_30mhz_db = 20*log10(sqrt(a_lo_c^2 + a_lo_s^2)/tone_dd)
print ripple_mv droop_mv ota_ua rejection_30mhz_db

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* The spikes and the tone are off, so the run can take long steps. The
* final value is read at 1 us, well past the 300 ns tail of the lag.
alterparam ipk=0
alterparam a_tone=0
reset
tran 50p 1u 0 50p

let vfinal = -1
meas tran vfinal avg v(vlo_r) from=950n to=1u
let band = 0.02*vfinal
let deviation = abs(v(vlo_r) - vfinal)
let t_in = -1
meas tran t_in when deviation=$&band cross=last
if t_in < 0
  echo "error: rail did not start"
  quit 1
end
let startup_ns = 1e9*t_in
let startup_v = vfinal
print startup_ns startup_v
.endc
.end
