loifmixer noise bench, DSB noise figure estimate from frozen LO states
* ------------------------------------------------------------------
* noise.sp  .noise at the two frozen LO states, an estimate
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the figure is an estimate.
* The quad gates are frozen by DC currents into their bias nodes, which
* move them 0.25 V either side of vb_lo through the 2 kohm gate feeds. The
* RF-band noise is taken input-referred at 5.50 GHz, the IF-band noise at
* the output at 20 MHz, and the conversion gain from a short transient with
* the LO running. The negative RF half is a noiseless copy of the positive
* one, so the input source is Vrf_p alone.

.include spice/tank_coil.sp
.include spice/loifmixer.sp

.include benches/include/reset.inc

.param f_rf=5.50G f_lo=5.48G rf_half=14.142m lo_half=0.4472 freeze=0

Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref rst_n clk stop comp
+ sign half m0 m1 m2 m3 m4 loifmixer

Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

Vdd  vdd 0 {vdd}
Iref vdd iref DC 50u
Vclk  clk  0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0

* RF port, one input source
Vrf_p rf_src_p 0 DC 0 AC 1 SIN(0 {rf_half} {f_rf})
Erf_n rf_src_n 0 rf_src_p 0 -1
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50

* LO port
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo})
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* frozen LO state, 125 uA into the 2 kohm gate feeds
* The core is simulated from its extracted netlist, which is flat, so the
* quad's gate nets are xq_g_p and xq_g_n. Each frozen state writes the gate
* split, and the measurement refuses a state that did not freeze.
Ifreeze_p 0 xdut.xchannel.xcore.xq_g_p DC {125u * freeze}
Ifreeze_n xdut.xchannel.xcore.xq_g_n 0 DC {125u * freeze}


.control
set wr_singlescale
set wr_vecnames
option numdgt=9

tran 10p 120n 0 10p
wrdata noise_gain.dat v(if_p) v(if_n) v(rf_src_p)

alterparam freeze=1
reset
op
let gate_split = v(xdut.xchannel.xcore.xq_g_p) - v(xdut.xchannel.xcore.xq_g_n)
wrdata noise_split_a.dat gate_split
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata noise_rf_a.dat inoise_spectrum onoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata noise_if_a.dat inoise_spectrum onoise_spectrum

alterparam freeze=-1
reset
op
let gate_split = v(xdut.xchannel.xcore.xq_g_p) - v(xdut.xchannel.xcore.xq_g_n)
wrdata noise_split_b.dat gate_split
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata noise_rf_b.dat inoise_spectrum onoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata noise_if_b.dat inoise_spectrum onoise_spectrum
.endc
.end
