lo_buffer block bench, LO at the quad ports of two mixer cores
* ------------------------------------------------------------------
* lo_buffer.sp  LO buffer driving the I and Q mixer cores
* ------------------------------------------------------------------
* The polyphase is driven at 0 dBm from 100 ohm (lo_half sets the open
* circuit peak of each 50 ohm half; 0.3354 gives the -2.5 dB start-up
* case). The cores are schematics with their coils, vb_lo is held at
* 0.25 V, and the IF nodes carry the bench load.

.include spice/tank_coil.sp

.param lo_half=0.4472 f_lo=5.48G

* ------------------------------------------------------------------
* Supplies, reference and LO
* ------------------------------------------------------------------
Vdd     vdd      0 {vdd}
Vbuf    vdd_buf  0 {vdd}
Iref    vdd_buf  iref DC 50u
Icore   vdd      iref_core DC 50u
Xbias   vdd 0 iref_core vb_gm vcm_ref vbn vbp vbc bias_gen
Vblo    vb_lo    0 0.25

Vlo_p   lo_src_p 0 SIN(0 {lo_half}  {f_lo} 1n)
Vlo_n   lo_src_n 0 SIN(0 {-lo_half} {f_lo} 1n)
Rlo_p   lo_src_p lo_p 50
Rlo_n   lo_src_n lo_n 50
Xpoly   lo_p lo_n ph0 ph90 ph180 ph270 0 lo_polyphase

Xbuf    vdd_buf 0 iref ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n lo_buffer

* ------------------------------------------------------------------
* Mixer cores I and Q
* ------------------------------------------------------------------
Xcore_i vdd 0 rf_p rf_n li_p li_n ifi_p ifi_n vb_gm vb_lo di_p di_n si_p si_n mixer_core
XLIDP   vdd  di_p tank_coil
XLIDN   vdd  di_n tank_coil
XLISP   si_p 0    tank_coil
XLISN   si_n 0    tank_coil
XCIFIP  ifi_p 0   cap_cmim w=11.5u l=11.5u
XCIFIN  ifi_n 0   cap_cmim w=11.5u l=11.5u

Xcore_q vdd 0 rf_p rf_n lq_p lq_n ifq_p ifq_n vb_gm vb_lo dq_p dq_n sq_p sq_n mixer_core
XLQDP   vdd  dq_p tank_coil
XLQDN   vdd  dq_n tank_coil
XLQSP   sq_p 0    tank_coil
XLQSN   sq_n 0    tank_coil
XCIFQP  ifq_p 0   cap_cmim w=11.5u l=11.5u
XCIFQN  ifq_n 0   cap_cmim w=11.5u l=11.5u

Rrfp    rf_p 0 50
Rrfn    rf_n 0 50

.save v(li_p) v(li_n) v(lq_p) v(lq_n) i(vbuf) v(vdd_buf)
.save v(ph0) v(ph90) v(ph180) v(ph270)

.control
set num_threads=1

* 5 ns of settling, then 137 LO periods (25 ns)
tran 2p 31n 0 2p

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------
meas tran supply_current avg i(vbuf)     from=6n to=31n
meas tran supply_level   avg v(vdd_buf)  from=6n to=31n
let buffer_ma = -1e3*supply_current
let buffer_mw = -1e3*supply_current*supply_level
print buffer_ma buffer_mw

* ------------------------------------------------------------------
* Fundamentals over the window
* ------------------------------------------------------------------
* linearize starts a new plot, so every transient figure is printed above
linearize v(li_p) v(li_n) v(lq_p) v(lq_n) v(ph0) v(ph90) v(ph180) v(ph270)
let window = time ge 6n
let omega = 2*pi*5.48e9
let cosine = cos(omega*time)*window
let sine   = sin(omega*time)*window
let scale_dft = 2/mean(window)

let z_ip = scale_dft*(mean(v(li_p)*cosine) - j(mean(v(li_p)*sine)))
let z_in = scale_dft*(mean(v(li_n)*cosine) - j(mean(v(li_n)*sine)))
let z_qp = scale_dft*(mean(v(lq_p)*cosine) - j(mean(v(lq_p)*sine)))
let z_qn = scale_dft*(mean(v(lq_n)*cosine) - j(mean(v(lq_n)*sine)))
let li_p_v = mag(z_ip)
let li_n_v = mag(z_in)
let lq_p_v = mag(z_qp)
let lq_n_v = mag(z_qn)
let ports = vector(4)
let ports[0] = li_p_v
let ports[1] = li_n_v
let ports[2] = lq_p_v
let ports[3] = lq_n_v
let port_min_v = vecmin(ports)
let port_max_v = vecmax(ports)

* Quadrature error: lq_p lags li_p, so each port is turned forward by its
* place in the sequence li_p, lq_p, li_n, lq_n and compared with li_p.
let w_qp = j(z_qp)
let w_in = -z_in
let w_qn = -j(z_qn)
let reference = real(z_ip) - j(imag(z_ip))
let phases = vector(4)
let phases[0] = 0
let phases[1] = ph(w_qp*reference)
let phases[2] = ph(w_in*reference)
let phases[3] = ph(w_qn*reference)
let quad_error_deg = 180/pi*vecmax(abs(phases - mean(phases)))

* driver gain, differential port over differential polyphase output
let phase_i = v(ph0) - v(ph180)
let phase_q = v(ph90) - v(ph270)
let port_i  = v(li_p) - v(li_n)
let port_q  = v(lq_p) - v(lq_n)
let gain_i = mag(mean(port_i*cosine) - j(mean(port_i*sine)))/mag(mean(phase_i*cosine) - j(mean(phase_i*sine)))
let gain_q = mag(mean(port_q*cosine) - j(mean(port_q*sine)))/mag(mean(phase_q*cosine) - j(mean(phase_q*sine)))
let driver_gain = gain_i
if gain_q < gain_i
  let driver_gain = gain_q
end

print li_p_v li_n_v lq_p_v lq_n_v port_min_v port_max_v
print quad_error_deg driver_gain

.endc
.end
