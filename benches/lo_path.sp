loifmixer_iq LO path bench, quad port drive
* ------------------------------------------------------------------
* lo_path.sp  polyphase and buffer into two cores
* ------------------------------------------------------------------
* The LO path drives the LO ports of two channels, each its extracted core
* with coils, IF loads and the common-mode loop that sets the quad gate
* bias. The comparators and DACs are left out, because they load only the
* IF. The run starts from the operating point with the 30 MHz tone on VDD,
* the LO starts 2 ns later, and the windows open after the 20 ns start-up
* wait (measure/bench.py).

.include spice/tank_coil.sp

.param lo_half=0.4472 f_lo=5.48G lo_start=2n t_release=22n

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
* The channels and the LO path have their own supply sources, both with
* the tone, so the LO path's power is read alone.
Vdd_tone     vdd    0 SIN({vdd} 10m 30MEG)
Vdd_lo_tone  vdd_lo 0 SIN({vdd} 10m 30MEG)
Iref         vdd    iref  DC 50u
Irefl        vdd_lo irefl DC 50u

Vrst rst_src 0 PWL(0 0 {t_release} 0 {t_release + 50p} {vdd})
Rrst rst_src rst_n 50

* ------------------------------------------------------------------
* LO source, 0 dBm from 100 ohm, DC 0 V
* ------------------------------------------------------------------
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo} {lo_start})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo} {lo_start})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* ------------------------------------------------------------------
* LO path
* ------------------------------------------------------------------
Xbias   vdd 0 iref vb_gm vcm_ref vbn vbp vbc bias_gen
Xpoly   lo_p lo_n ph0 ph90 ph180 ph270 0 lo_polyphase
Xbuffer vdd_lo 0 irefl ph0 ph90 ph180 ph270 li_p li_n lq_p lq_n lo_buffer

* ------------------------------------------------------------------
* Channel I and channel Q, as the buffer sees them
* ------------------------------------------------------------------
Xcm_i    vdd 0 ifi_p ifi_n vcm_ref vbn rst_n vb_lo_i cm_loop
Xcore_i  vdd 0 rf_p rf_n li_p li_n ifi_p ifi_n vb_gm vb_lo_i di_p di_n si_p si_n mixer_core
Xcoil_di_p vdd  di_p tank_coil
Xcoil_di_n vdd  di_n tank_coil
Xcoil_si_p si_p 0    tank_coil
Xcoil_si_n si_n 0    tank_coil
Xwire_i_p  ifi_p 0 cparasitic c=15f
Xwire_i_n  ifi_n 0 cparasitic c=15f
Xload_i_p  ifi_p 0 cap_cmim w=11.5u l=11.5u
Xload_i_n  ifi_n 0 cap_cmim w=11.5u l=11.5u

Xcm_q    vdd 0 ifq_p ifq_n vcm_ref vbn rst_n vb_lo_q cm_loop
Xcore_q  vdd 0 rf_p rf_n lq_p lq_n ifq_p ifq_n vb_gm vb_lo_q dq_p dq_n sq_p sq_n mixer_core
Xcoil_dq_p vdd  dq_p tank_coil
Xcoil_dq_n vdd  dq_n tank_coil
Xcoil_sq_p sq_p 0    tank_coil
Xcoil_sq_n sq_n 0    tank_coil
Xwire_q_p  ifq_p 0 cparasitic c=15f
Xwire_q_n  ifq_n 0 cparasitic c=15f
Xload_q_p  ifq_p 0 cap_cmim w=11.5u l=11.5u
Xload_q_n  ifq_n 0 cap_cmim w=11.5u l=11.5u

* shared RF pins, terminated
Rrf_p rf_p 0 50
Rrf_n rf_n 0 50

.save v(li_p) v(li_n) v(lq_p) v(lq_n) v(vdd_lo) i(vdd_lo_tone)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 2p 55.4n 0 2p
wrdata lo_path.dat v(li_p) v(li_n) v(lq_p) v(lq_n) v(vdd_lo) i(vdd_lo_tone)
.endc
.end
