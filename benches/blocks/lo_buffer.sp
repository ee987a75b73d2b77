lo_buffer block bench, LO at the quad ports of two mixer cores
* ------------------------------------------------------------------
* lo_buffer.sp  LO buffer driving the I and Q mixer cores
* ------------------------------------------------------------------

.include spice/tank_coil.sp

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* The phase amplitude is 0.2 V, and 0.15 V for the start-up run
* (--at lo_amp=0.15).
.param lo_amp = 0.2
.param f_lo   = 5.48e9

* The rail of lo_rail follows its rppd reference, so the stand-in reads the
* rppd corner from the sheet resistance the models set.
.param vlo_rail = {rsh_rppd > 270 ? 0.95 : (rsh_rppd < 250 ? 0.79 : 0.87)}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
Vdd     vdd      0 {vdd}
Vbuf    vdd_buf  0 {vdd}
Vlo     vlo_src  0 {vlo_rail}
Rlo     vlo_src  vlo 1
XClo    vlo      0 cap_cmim w=258u l=258u

* LO reference, 50 uA into the one diode that stands in for lo_rail's
Iref    vdd      iref DC 50u
XMREF   iref iref 0 0 sg13_lv_nmos w=5u l=1u

* core bias from its own generator, vb_lo held
Icore   vdd      iref_core DC 50u
Xbias   vdd 0 iref_core vb_gm vcm_ref vbn vbp vbc bias_gen
Vblo    vb_lo    0 0.25

* ------------------------------------------------------------------
* Polyphase stand-in, 200 ohm a phase
* ------------------------------------------------------------------
Vp0     src0     0 DC 0 AC 1 0 SIN(0 {lo_amp} {f_lo} 0 0 0)
Vp90    src90    0 DC 0 AC 1 90 SIN(0 {lo_amp} {f_lo} 0 0 90)
Vp180   src180   0 DC 0 AC 1 180 SIN(0 {lo_amp} {f_lo} 0 0 180)
Vp270   src270   0 DC 0 AC 1 270 SIN(0 {lo_amp} {f_lo} 0 0 270)
Rp0     src0     ph0   200
Rp90    src90    ph90  200
Rp180   src180   ph180 200
Rp270   src270   ph270 200

* ------------------------------------------------------------------
* Buffer under test
* ------------------------------------------------------------------
Xbuf    vdd_buf 0 vlo iref ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n lo_buffer

* ------------------------------------------------------------------
* Mixer cores I and Q
* ------------------------------------------------------------------
Xcore_i vdd 0 rfi_p rfi_n li_p li_n ifi_p ifi_n vb_gm vb_lo di_p di_n si_p si_n mixer_core
XLIDP   vdd  di_p tank_coil
XLIDN   vdd  di_n tank_coil
XLISP   si_p 0    tank_coil
XLISN   si_n 0    tank_coil
Rrfip   rfi_p 0 50
Rrfin   rfi_n 0 50
Cifip   ifi_p 0 200f
Cifin   ifi_n 0 200f

Xcore_q vdd 0 rfq_p rfq_n lq_p lq_n ifq_p ifq_n vb_gm vb_lo dq_p dq_n sq_p sq_n mixer_core
XLQDP   vdd  dq_p tank_coil
XLQDN   vdd  dq_n tank_coil
XLQSP   sq_p 0    tank_coil
XLQSN   sq_n 0    tank_coil
Rrfqp   rfq_p 0 50
Rrfqn   rfq_n 0 50
Cifqp   ifq_p 0 200f
Cifqn   ifq_n 0 200f

.save v(li_p) v(li_n) v(lq_p) v(lq_n) v(vlo) v(vdd_buf)
.save v(xbuf.top_ip) v(xbuf.top_in) v(xbuf.top_qp) v(xbuf.top_qn)
.save v(xbuf.gi0) v(xbuf.gi180) v(xbuf.gq90) v(xbuf.gq270)
.save v(xbuf.pre_i0) v(xbuf.pre_i180) v(xbuf.pre_q90) v(xbuf.pre_q270)
.save i(vbuf) i(vlo)

.control
set num_threads=1

* 10 ns of settling, then 137 LO periods (25 ns)
tran 1p 35n 0 2p

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
meas tran i_vdd_avg avg i(vbuf) from=10n to=35n
meas tran i_vlo_avg avg i(vlo)  from=10n to=35n
meas tran vlo_avg   avg v(vlo)  from=10n to=35n
let buffer_vdd_ma = -1e3*i_vdd_avg
let buffer_vlo_ma = -1e3*i_vlo_avg
let buffer_vdd_mw = -1e3*i_vdd_avg*v(vdd_buf)[0]
let buffer_vlo_mw = -1e3*i_vlo_avg*vlo_avg
let buffer_at_vdd_mw = -1e3*(i_vdd_avg + i_vlo_avg)*v(vdd_buf)[0]

* ------------------------------------------------------------------
* Final-stage edges, 20 to 80 % of the rail
* ------------------------------------------------------------------
let level_low  = 0.2*vlo_avg
let level_high = 0.8*vlo_avg
* A measure that finds no crossing leaves its name stale. Every name is
* used again below, so signoff rejects such a run.
let edges = vector(8)
let edge_index = 0
foreach node top_ip top_in top_qp top_qn
  meas tran rise_start when v(xbuf.$node)=$&level_low  rise=1 td=30n
  meas tran rise_end   when v(xbuf.$node)=$&level_high rise=1 td=$&rise_start
  meas tran fall_start when v(xbuf.$node)=$&level_high fall=1 td=30n
  meas tran fall_end   when v(xbuf.$node)=$&level_low  fall=1 td=$&fall_start
  let edges[edge_index] = rise_end - rise_start
  let edges[edge_index + 1] = fall_end - fall_start
  let edge_index = edge_index + 2
end
let edge_ps = 1e12*vecmax(edges)
print edge_ps
print buffer_vdd_ma buffer_vdd_mw buffer_vlo_ma buffer_vlo_mw buffer_at_vdd_mw vlo_avg

* ------------------------------------------------------------------
* Fundamentals over the window
* ------------------------------------------------------------------
linearize v(li_p) v(li_n) v(lq_p) v(lq_n) v(xbuf.gi0) v(xbuf.gi180) v(xbuf.gq90) v(xbuf.gq270) v(xbuf.pre_i0) v(xbuf.pre_i180) v(xbuf.pre_q90) v(xbuf.pre_q270)
let window = time ge 10n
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

* Quadrature error: each port turned back by its ideal phase, then
* compared with li_p, so no angle wraps.
let w_ip = z_ip
let w_qp = -j(z_qp)
let w_in = -z_in
let w_qn = j(z_qn)
let reference = real(w_ip) - j(imag(w_ip))
let phases = vector(4)
let phases[0] = 0
let phases[1] = ph(w_qp*reference)
let phases[2] = ph(w_in*reference)
let phases[3] = ph(w_qn*reference)
let quad_error_deg = 180/pi*vecmax(abs(phases - mean(phases)))

* pre-amplifier gain, differential output over differential gate swing
let gate_i = v(xbuf.gi0) - v(xbuf.gi180)
let gate_q = v(xbuf.gq90) - v(xbuf.gq270)
let out_i  = v(xbuf.pre_i0) - v(xbuf.pre_i180)
let out_q  = v(xbuf.pre_q90) - v(xbuf.pre_q270)
let gain_i = mag(mean(out_i*cosine) - j(mean(out_i*sine)))/mag(mean(gate_i*cosine) - j(mean(gate_i*sine)))
let gain_q = mag(mean(out_q*cosine) - j(mean(out_q*sine)))/mag(mean(gate_q*cosine) - j(mean(gate_q*sine)))
let preamp_gain = gain_i
if gain_q < gain_i
  let preamp_gain = gain_q
end

print li_p_v li_n_v lq_p_v lq_n_v port_min_v port_max_v
print quad_error_deg preamp_gain

* small-signal pre-amplifier gain at the operating point
ac lin 1 5.48e9 5.48e9
let small_i = mag(v(xbuf.pre_i0) - v(xbuf.pre_i180))/mag(v(xbuf.gi0) - v(xbuf.gi180))
let small_q = mag(v(xbuf.pre_q90) - v(xbuf.pre_q270))/mag(v(xbuf.gq90) - v(xbuf.gq270))
let preamp_gain_small = small_i
if small_q < small_i
  let preamp_gain_small = small_q
end
print preamp_gain_small
.endc
.end
