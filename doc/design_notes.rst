.. ------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

=======================
loifmixer design notes
=======================

Each failure below was met in simulation while the first cut was built, or
while the core was drawn and extracted. Every figure is from schematic
transistors at tt unless a corner or the extracted core is named.
Sections 1.1 to 1.8 and 1.11 come from block testbenches (core with bias and
common-mode loop, DAC into rppd loads, comparator with rppd sources) that
were run during design and are not part of the repository, as is the
Icarus smoke bench of section 2.1. Sections 1.9, 1.10, 1.13, 2.3, 2.4 and 3.2
name the project bench that showed them, and section 3.1 a 20 ns transient
of the whole circuit.

1. Analog blocks
================

1.1 Wide single-finger devices gave wrong currents
--------------------------------------------------

An sg13_lv_pmos drawn as one 30 um finger carried 7 uA where the same width
in six fingers carried 56 uA. Every device is now fingered at 5 um or less.
The sizing tables sweep a single 10 um finger, so they read about 10% off
for fingered devices, and sizes taken from them were checked in the block
benches.

1.2 The transconductor replica biased the pair at 1.08 mA
---------------------------------------------------------

The first replica was a narrow 1:32 device at VDS = VGS, while the pair
itself sits at VDD through the coils, so drain-induced barrier lowering
made the pair run 28% low. The replica is now one finger of the pair, fed
1:21 instead of 1:16, which lands at 1.5 mA a side at tt.

1.3 A plain OTA could not pull vb_lo low enough
-----------------------------------------------

With the LO running, the quad needs vb_lo between 0.18 and 0.33 V, and a
simple nMOS-input OTA stops near 0.55 V. cm_loop now uses a one-stage OTA
with mirrored outputs, which reaches 0.18 V.

1.4 The tank node was half the capacitance assumed
--------------------------------------------------

The merged transconductor drain, coupler and quad source node came out near
100 fF rather than 210 fF, so 8 nH coils resonated too high. The coils were
raised to 10 nH, and they must be retuned whenever the switch or pair
geometry changes (section 1.12).

1.5 DAC code steps disturbed vbc
--------------------------------

Steering cascodes of W 8 um and L 0.5 um returned about 0.3 pC to vbc at
every code change. vbc rose 60 to 80 mV and the full-code current sagged 10%
for over 50 ns. Minimum-length cascodes and small drivers bring the bump to
about 10 mV.

1.6 The DAC source left saturation during a code change
-------------------------------------------------------

The pull-up turned the old cascode off about 2 ns before the new one turned
on, so the shared source node rose 0.17 V and disturbed vbp. The driver now
has a weak, long pull-up and a strong switch to vbc, so the new path
conducts first.

1.7 Comparator offset sigma was 6.2 mV
--------------------------------------

With a strong tail and small latch devices the latch mismatch reached the
input almost undivided. A weak tail, larger latch nMOS and a 24 um2 input
pair brought sigma to 2.03 mV over seeds 1 to 20 at tt, and 1 mV still
resolves in 3.2 ns at ss_cold.

1.8 The DAC unit current ran 5% low
-----------------------------------

Against a plain diode reference the cell source, which sits at 0.18 V
source-drain, carried 5% less than the diode at 0.45 V. The vbp reference
is now a cascoded copy of the cell, which matches it to 0.1%.

1.9 The DAC bias took 230 ns to come up
---------------------------------------

The first bias generator bypassed vbc with 4 pF and vbp with 2 pF. Both
start at VDD at power-up and only the 10 uA sinks pull them down, so vbc
took about 230 ns. In the cal bench at tt the search ran while the DAC was
still weak, kept every bit and left 32 to 33 mV of residual in both samples.
The bypasses are now 1 pF and the vbc sink 20 uA.

1.10 The DAC ran short of headroom at ff_hot
--------------------------------------------

The trim bench at ff_hot gave 44.6 mV of headroom at full code, against the
project row of 50 mV. The common-mode loop held the IF drop at 0.405 V there
rather than 0.42 V, because the load and the reference resistors carry
different fields and so follow the corner differently, and the IF swing at
-30 dBm RF adds 87 mV of peak. Sweeps of the vbc diode width showed the DAC
stack already at its least need (0.21 to 0.24 V). The reference current is
now 55 uA, which sets the drop to 0.44 V, and the trim bench at ff_hot gives
60.6 mV.

1.11 The loop's output device sat in triode at ff_hot
-----------------------------------------------------

In the block bench at ff_hot the quad carried 1.109 mA against a budget of
1.05 mA within 5%. About 2% was loop error, because vb_lo sat at 0.18 to
0.19 V and the OTA's nMOS output device, 3 um by 1 um at 10 uA, needed
0.208 V, so it ran 14 mV inside triode (cmfb at ff_hot, printed as
ota_margin_mv). The rest is the resistor ratio of section 1.10.

The running loop now has a 2.3 uA tail (section 1.15), so its output mirror
carries 1.2 uA, and the mirror is 6 um wide. It sits in weak inversion,
where the kit's saturation voltage levels off near 0.13 V at 85 C. cmfb
gives 55.2 mV of margin at ff_hot, 147 mV at tt and 250 mV at ss_cold, and
the project row common_mode_range holds it at 30 mV or more at every
corner. At the four crossings it is 61.2 mV or more, the least at ff, 85 C,
1.08 V (``make crossings``, runs/crossings.csv).

The I/Q pair may drive the quad ports up to 0.50 V, which lowers vb_lo
further. ``make cmfb-drive`` runs cmfb at ff_hot with the LO raised so that
each port sees 0.506 V (runs/cmfb_drive.csv), and its 12.9 mV of margin is
short of 30 mV. Three output stages were simulated on the scratch decks
used while sizing (not part of the repository), with the step and loop gain
of cmfb.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Output stage
     - Margin at ff_hot, 0.506 V at the port
     - Other result
   * - nMOS source follower from the OTA to vb_lo, rppd pull-down of 4 to
       8 kohm, the compensation on the OTA output
     - no triode device (the follower keeps 0.9 V)
     - phase margin 21 to 36 degrees with the fast tail, 36 to 56 with the
       compensation split between vdd and vss; DC loop gain 5 to 8 at
       ss_cold with the LO off, where the OTA output sits 60 mV from VDD
   * - nMOS output mirror 12 um wide
     - 15 mV
     - reset release moved the IF common mode 10 mV at tt, because the
       wider mirror's gate charge delays the pull-down path
   * - nMOS output mirror 6 um wide (kept)
     - 12.9 mV (2.3 uA running tail), 11.2 mV (3 uA)
     - 55.2 mV at ff_hot with the single channel's drive

A saturated nMOS at vb_lo needs about 0.13 V at 85 C however it is sized,
and at 0.50 V of drive vb_lo falls to 0.15 V, so no output stage of this
kind reaches 30 mV there. The follower has the range but costs the margin
of the fast loop, which section 1.15 needs. The miss stands in
signoff/pending with its best figure, and the I/Q pair's drive window is
where it must be taken up.

1.12 The extracted core detuned the tank to 4.15 GHz
----------------------------------------------------

With the drawn core extracted, ``make tank`` found the imaginary part of the
admittance of the merged drain and source node crossing zero at 4.15 GHz,
against 5.39 GHz for the schematic core, both with 10 nH coils. The layout
added about 120 fF a side to the node, and coils alone would have needed
about 5.7 nH, which is below the 7 nH floor.

Most of that wiring sat in the quad. Both rows held switches on s_p and on
s_n, so four Metal3 source lines crossed the array 0.4 um apart, alternating
s_p and s_n over source plates of the other net. Each row now holds the pair
on one source in ABBA order (M1 M2 M2 M1 above the axis, M4 M3 M3 M4
below), and each source is a Metal1 bar with its own connector on its side
of the axis. Each LO phase and each IF output still has its centroid at the
array centre, and the two rows mirror onto each other with s and if swapped.
Each switch's two halves now share one row, so a lone switch is centred
along its row only, while the two switches on a source are matched ABBA.
The transconductor drain buses moved from Metal3, where they ran 0.6 um
apart and over each other's straps, to Metal5 and 2.6 um apart.

The table below compares the extracted core before and after the change.
The node wiring is one side's capacitance to every other net, with the
coupling to the other side's d and s counted twice, as the differential
drive of the tank bench sees it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Before
     - After
     - Unit
   * - d_p net
     - 30.1
     - 25.4
     - fF
   * - s_p net
     - 57.9
     - 34.6
     - fF
   * - s_p to s_n
     - 18.5
     - 0.3
     - fF
   * - d_p to d_n
     - 5.6
     - 1.6
     - fF
   * - Node wiring, one side
     - 105
     - 55
     - fF
   * - Coils
     - 10
     - 7
     - nH
   * - Im(Y) zero crossing
     - 4.153
     - 5.494
     - GHz

With 7 nH coils the crossing lies 0.1% below 5.50 GHz, so the floor is also
the value that centres it. About 19 fF of the remaining node wiring belongs
to the couplers themselves. Extracted alone, one 2 pF coupler has 14 fF from
its Metal5 plate and 5 fF from its top plate to the substrate. The tank
bench gives 15.0 dB of conversion gain at 5.5 GHz and a 1 dB band from
4.67 GHz to beyond 6.5 GHz (runs/tank.csv at commit 5a9b293; the rerun
after the channel was split gives a crossing at 5.497 GHz and the band
from 4.68 GHz). The core bench of the sign-off
gives 15.0 dB at tt, 16.3 dB at ss_cold and 13.8 dB at ff_hot. With the same
coils the schematic core crosses at 6.46 GHz and gives 14.5 dB at 5.5 GHz
(runs/tank_schematic.csv), because the coils are tuned for the extracted
core.

1.13 Mismatch took 20 mV from the DAC headroom
----------------------------------------------

The trim bench ran one nominal die at each corner until its two project
rows were given the two mismatch samples of the other benches. With them,
the margin of the DAC stack at full code fell by up to 22 mV, and sample 1
at ff_hot kept only 50.2 mV against the project's 50 mV. The design
review's case DR24 gives 43.1 mV for the same design at ss, -40 C, 1.08 V
with bcs passives.

The headroom is the compliance knee of the fixture DAC less the highest IF
voltage at the injecting node. Both terms were taken apart in the runs of
sample 1 at tt. The knee moved by 0.7 mV and the IF peak by 0.2 mV, while
the IF common-mode drop fell from 448.9 to 429.1 mV. Of that 19.8 mV,
17.0 mV is the vcm_ref reference itself (444.6 against 427.6 mV below vdd)
and 2.8 mV the offset of the common-mode loop. At ss_cold the drop of
sample 1 fell by 21.8 mV and the knee moved by 1.0 mV. The loss therefore
comes from the IF drop, which the DAC does not set, and the DAC stack was
made to need less instead.

The unit source was widened from 5 to 10 um at L 1 um (two 5 um fingers),
which moves it from gm/ID 15 to 18, and the cascodes from 2 to 3 um a unit
at minimum length. The vbc diode was widened from 1 to 1.2 um so that the
source keeps 0.15 to 0.20 V. The half cell is now one finger of the unit
source. A DC sweep of the fixture DAC alone (not part of the repository)
over the diode width showed the optimum for each size, with the stack's
need at full code in mV as in the table below. A wider diode starves the
source. With the old cell a 2 um diode raised the need to 0.32 to 0.36 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - vdd less knee, fixture alone
     - tt
     - ss_cold
     - ff_hot
   * - 5 um source, 2 um cascode, 1 um diode
     - 225.6
     - 217.4
     - 240.9
   * - 10 um source, 3 um cascode, 1.2 um diode
     - 199.6
     - 189.6
     - 214.3

The worst headroom of the two samples before and after the change is
given below, in mV, from ``signoff sim signoff/loifmixer.toml trim
--samples 2`` at each corner (before: commit 81dd4ad with the two rows
sampled, after: commit 6d6a1d2) and from ``make crossings
CROSSING_BENCHES=trim`` (runs/crossings_trim.csv, commit 6d6a1d2). The
core is the extracted layout and the DAC, bias and loop are schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Corner
     - Before
     - After
   * - tt
     - 78.1
     - 105.2
   * - ss_cold
     - 107.7
     - 136.5
   * - ff_hot
     - 50.2
     - 77.9
   * - ss, 85 C, 1.08 V, bcs
     - not run
     - 76.9
   * - ff, -40 C, 1.32 V, wcs
     - not run
     - 123.5
   * - ff, 85 C, 1.08 V, bcs
     - not run
     - 76.6
   * - ss, -40 C, 1.08 V, bcs
     - not run
     - 71.7

The worst sample is sample 1 everywhere. After the change the span is 52.7
to 64.4 mV and the full-code supply rejection 40.0 to 47.3 dB over the
corners and crossings. The cal_offset bench at ss_cold, nominal die
(``--samples 0``), took 6 cycles for each sign and left 0.78 and 0.88 mV.
The vcm_ref mismatch itself is left to the common-mode design.

1.14 The common-mode loop put the RF beat on the quad gates
-----------------------------------------------------------

Two RF tones 20 MHz apart make the RF envelope beat at 20 MHz. The quad's
sources sit at 0 V through the coils, so its mean current follows the
envelope and moves the IF common mode. cm_loop, whose unity gain lay at 56 to
63 MHz (cmfb at tt), answered through the quad gates, and the gain modulated
at the beat put sidebands on exactly the IM3 frequencies (20 and 80 MHz). The
two-tone runs of the extracted core gave -6.11 dBm at tt (runs/two_tone.csv,
commit ad67416), -7.27 dBm at ss_cold and -4.91 dBm at ff_hot (the same bench
run on commit a0cad6b), with vb_lo moving 11.8 mV at the beat at tt and
-25 dBm a tone.

The diagnostic deck benches/two_tone_held.sp holds vb_lo at the mean of the
same run. On the final design the hold lifts the intercept at tt from -4.70
to -3.68 dBm (runs/two_tone_held_tt.csv), and the IF common mode then moves
31 mV at the beat at -25 dBm a tone. A scratch bench that also held the IF
common mode with an ideal current, run once at -25 dBm a tone at tt and not
part of the repository, moved the intercept from that level by a further 0.8
dB only. Most of what is left comes from the quad's own response to the
envelope, not from the loop, so an IIP3 of -3 dBm at every corner cannot be
reached by the common-mode control alone.

The fix puts the loop's dominant pole on vb_lo with a 4 pF cmim in
cm_loop.sp, so that the loop gain at 20 MHz falls from about 2.8 to 0.7 to
0.9. A slower loop takes longer to recover from the LO start, so every
bench now reads its figures after a start-up wait of 100 ns from the LO
start, the same as the reset hold of the calibration. The main bench's RF
arrives 20 ns before its analysis window. Three sizes were run.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Cap on vb_lo
     - Loop at tt (cmfb)
     - Recovery from LO start (cmfb)
     - Two-tone (extracted core)
   * - 5 pF
     - unity 14 to 17 MHz, 75.7 deg
     - ss_cold 4.2% left at 80 ns, 0.75% at 95 ns
     - -4.17 dBm at tt, -5.39 dBm at ss_cold, -3.13 dBm at ff_hot, from
       -25 dBm a tone alone
   * - 8 pF
     - unity 9.4 to 11 MHz, 79.6 deg
     - tt still slewing at 85 ns
     - not run
   * - 4 pF (kept)
     - unity 16 to 19 MHz, 73.7 deg
     - ss_cold 0.57% left at 80 ns
     - -4.70, -6.11 and -3.41 dBm at tt, ss_cold and ff_hot, fitted over
       three levels

The 5 pF and 8 pF rows come from runs made while sizing, and the 4 pF row's
two-tone figures from `make two-tone CORNER=...` (runs/two_tone_tt.csv and
its twins). 5 pF left too little of the 100 ns wait at ss_cold, and 8 pF
would need a longer wait in every bench, which costs CI time for about
0.3 dB more. The kept circuit gains 1.2 to 1.5 dB at every corner and misses
the aim of -3 dBm, which stays in signoff/pending. The extra cmim is an
instance ahead of the core in expansion order, so every mismatch sample of
the core drew new numbers from this change on.

1.15 The slowed loop put 100 ns into every transient
----------------------------------------------------

With 4 pF on vb_lo (section 1.14) the loop recovered from the LO start by
slewing. At ss_cold the IF common mode fell from 0.60 to 0.15 V when the
LO started, and vb_lo slewed from 0.51 to 0.34 V at about 2.7 mV/ns, so the
error was still 84% of the excursion 20 ns after the LO start and every
bench waited 100 ns. A linear loop cannot be both slow at the 20 MHz beat
and settled to 3% in 20 ns, because 3% takes 3.5 time constants, which
needs a unity gain above about 28 MHz.

Three circuits were simulated on scratch decks (not part of the
repository). The figures are the common-mode error 20 ns after the LO start
as a share of the excursion.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Circuit
     - Settling
     - Result
   * - Assist on the slow loop: current detectors on the OTA's branch
       currents switch 40 to 160 uA into the output when one branch passes
       15 of the 20 uA tail
     - 16 to 18% at ff_hot, 4 to 19% at ss_cold
     - the two assists fired in turn, a limit cycle of about 20 ns at
       ff_hot, and after power-up the error was still 77% at 30 ns
   * - Source follower output with a fast and a slow tail
     - 14% at ss_cold
     - phase margin 21 to 36 degrees with the fast tail
   * - Fast loop until reset release (kept): 19.3 uA tail while rst_n is
       low, 2.3 uA after it, no capacitor on vb_lo
     - 0.58% at tt, 1.64% at ss_cold, 1.39% at ff_hot (cmfb)
     - margin 54 to 66 degrees with reset held and 73 to 79 running

The kept loop is the first cut's loop (unity gain 56 to 71 MHz) while reset
is held, and a loop slower than the 4 pF one once reset is released (unity
gain 10.6 to 15.8 MHz, gain 0.51 to 0.76 at 20 MHz), because the tail sets
the pair's gm in weak inversion and vb_lo's own load sets the pole. A first
try with a 3 uA running tail (unity gain 13 to 20 MHz, gain 0.62 to 0.99 at
20 MHz) cost the two-tone IIP3 0.34 dB at tt and 0.41 dB at ff_hot against
the 4 pF loop, because vb_lo moved more at the beat (7.66 against 7.36 mV
at tt, -25 dBm a tone). With 2.3 uA the two_tone bench gives -4.74 dBm at
tt, -6.02 dBm at ss_cold and -3.56 dBm at ff_hot, against -4.70, -6.11 and
-3.41 dBm before. At the four crossings (``make crossings``, both samples,
runs/crossings.csv) the settling is 0.26 to 1.47% and the margin with reset
held 45.4 to 67.4 degrees, running 68.8 to 78.9 degrees. The least, 45.4
degrees at ff, 1.32 V, -40 C with wcs passives (sample 1), meets the 45
degrees with little room. A smaller fast tail would raise it and slow the
start, which has room (1.64% worst against 3%); it was not tried, because
every record would be rerun. The
output carries no DC current, so only the OTA's dynamic imbalance moves
vb_lo at release (section 1.16). The mixer needs reset for its search in
any case, so the tail switch adds one inverter and one series device and no
port that the system does not already drive. cmfb takes the loop gain at
the three LO states in both states of the loop and prints the worst.

1.16 Reset release kicked the IF common mode
--------------------------------------------

At reset release the tail falls from 19.3 to 2.3 uA. The pull-up current
reaches vb_lo through one mirror (da) and the pull-down through two (db,
then dc), so the pull-down kept its old current for longer, and vb_lo dipped
4 mV. The IF common mode rose 6.5 mV at tt and 7.3 mV at ff_hot and
recovered over about 30 ns, inside the main bench's window, which opens at
release. The main bench's supply rejection at tt fell to 50.0 dB in both
samples (with the 3 uA running tail). With the loop held fast through the window it was 66.9 dB, and
with the window moved 100 ns later 62.1 dB (reruns of one sample's measured
deck).

A 37 fF cmim from da to vdd evens the two delays, so the charge moved at
release nearly cancels. The kick is now -1.1 to -1.3 mV at tt, -2.1 mV at
ff_hot and 5.1 mV at ss_cold, gone within 10 ns, and the main bench gives
55.1 and 59.4 dB at tt (54.6 and 59.9 dB with the 2.3 uA tail). The cap
slows the fast loop slightly (the error 20 ns after the LO start rose from
0.25 to 1.39% at ss_cold). Its other side
is vdd because da sets a pMOS gate, and a cap to vss would put the supply
tone on the pull-up current.

In the clean-clone sign-off of commit 5753a1a (section 3.10) the worst
supply rejection is 51.1 dB at ss_cold sample 2, against 63.8 dB at ss_cold
sample 1 of commit 6803e7c, whose window opened 100 ns after the LO start,
and the worst full-code rejection of trim 39.5 dB (ss_cold sample 2)
against 43.2 dB. Both limits are 30 dB. The window now opens at release,
and ss_cold has the largest kick (5.1 mV). That the kick is the cause at
ss_cold is taken from the tt reruns above; the reruns were not repeated at
ss_cold.

2. Logic
========

2.1 The half-unit cell did not centre the residual
--------------------------------------------------

With the half-unit cell on from the sign decision, it shifted every search
threshold by the same half LSB as the final injection, so the residual lay
between 0 and 1 LSB instead of within half an LSB. The cell now turns on
with done. In the Icarus smoke bench a 5.45 LSB offset left 0.95 LSB before
and -0.05 LSB after the change.

2.2 vlnggen wrote a hidden library and exited 0 on failure
----------------------------------------------------------

Given only .sv files, vlnggen writes a library named .so, and it returns 0
even when the build fails. The make rule checks for the file and renames it.

2.3 The model's search ran a different sequence from the logic
--------------------------------------------------------------

sar_search in the model turned the half-unit cell on with the sign and tried
every bit against levels already shifted by half an LSB, while offset_sar
turns the cell on with done. For offsets whose fraction of an LSB is under
one half the model kept one bit less than the logic. Called at 5.3 LSB
with a 2 mV unit, the old model function ended at magnitude 4 with 1.6 mV
left, where the logic ends at 5 with -0.4 mV, so the yield row was computed for a search
that the logic does not run. The model now takes the sign at code zero,
tries the bits with the half cell off and adds the cell after the last
decision. tests/test_sar_model.py runs the RTL in the listed-case mode of
tb/sar_bench.sv (Verilator) on offsets of 0.3, 5.3, 5.7, 12.4, 30.2 and 40
LSB of both signs, some with a comparator offset, and compares the final
sign, half and magnitude with the model's. All 18 agree. With the planted
fault sar_keep_polarity applied to a copy, that test fails and sar_bench
reports 2805 failures in 2805 cases.

``make offset-yield`` on commit 6912bc1 gave 100% of 1000 draws within
10 mV at tt, ss_cold and ff_hot (runs/offset_yield.csv, model fitted to
block runs with the extracted core). The sigmas behind it come from 8
comparators, 4 whole circuits and 4 DACs: comparator offset 1.13 to 1.45 mV
and IF offset before trim 3.68 to 4.91 mV. The fitted DAC unit is 1.58 to
1.69 mV at the IF, below the 1.8 mV design value.

2.4 The yield record refused a run without a mismatch seed
----------------------------------------------------------

The model bench names its mismatch seed in its closing note, and a run
without samples leaves SIGNOFF_SEED empty, so the first pass of
``make offset-yield`` could not read the instance counts at any corner and
recorded an error. The record now reads an empty seed as none set.

3. Simulation
=============

3.1 The DAC took three quarters of every transient
--------------------------------------------------

With 32 unit cells and a 25-device decode for each bit, a 20 ns slice of the
whole circuit took 20 s, against 3 s without the DAC, and the cal bench took
14 minutes. Each bit is now one cell whose devices are n unit fingers wide,
which keeps a separate mismatch draw at the bit's area, and the decode uses
two-device drivers that switch the cascode gates between vdd and vbc.

3.2 The sign-off unit check refused a good residual
---------------------------------------------------

In the crossing run of cal_offset at ff, 85 C, 1.08 V with bcs passives
both signs trimmed to 0.17 mV in 6 cycles, and
signoff left the residual rows unread because a value so far under the
10 mV limit looked like one printed in volts. The residual figures of cal
and cal_offset are printed in mV, so both benches list them in as_printed.
The crossing run of the final design (runs/crossings.csv) was started
before this change and shows the same refusal at that crossing, with
residuals of 0.17 mV. The rerun of cal_offset at the four crossings on the
same design is in runs/crossings_cal_offset.csv, and all four pass.

3.3 The sign-off ran past 30 minutes on the extracted core
----------------------------------------------------------

The clean-clone CI run of commit b2334a9 took 2,020 s, and the spec check of
loifmixer.toml alone 1,845 s. The search transient of cal and main took
92,000 time steps for 270 ns at reltol 1e-4, about 2.9 ps each, because the
local truncation error of the 5.48 GHz LO set the step, not the 10 ps
limit. At reltol 1e-3 the same run took 42,000 steps and half the time.
The sign-off now runs at reltol 1e-3 with Gear integration. The cal_offset
bench, the longest, still starts last, because signoff starts the runs in
the order of the rows and its rows are the project's, which follow the
locked ones. Listing the benches in another order in loifmixer.toml did not
change that.

The comparison below was run with ``signoff sim`` on a copy of
signoff/loifmixer.toml that differed only in reltol, at commit cebc01c on
the extracted core. The reltol 1e-4 figures of main, trim and cal_offset come
from the clean-clone sign-off of b2334a9, whose circuit is the same.

==================================  ============  ============  =========
Figure (corner)                     reltol 1e-4   reltol 1e-3   Limit
==================================  ============  ============  =========
cal residual, tt samples 1 and 2    2.06, 0.92    1.94, 0.86    10 mV
cal offset before, tt               3.07, 1.95    2.94, 1.90    printed
cal run time, both samples          432 s         221 s
main gain, tt samples 1 and 2       15.00, 15.27  15.00, 15.27  10 dB
main supply rejection, tt           63.6, 63.8    63.6, 64.5    30 dB
main power, tt                      5.37, 5.61    5.37, 5.61    9 mW
trim headroom, ff_hot               65.6          67.8          50 mV
trim full-code rejection, ff_hot    45.3          46.7          30 dB
cal_offset residual +/-, ss_cold    0.97, 0.90    0.88, 0.98    10 mV
==================================  ============  ============  =========

Gain and power agree to 0.01. Supply rejection and headroom moved by up to
1.5 dB and 2.2 mV, which is small against their limits. No run stopped on a
time step. In the clean-clone sign-off of commit fbb2bbc at
reltol 1e-3 the worst cal residual was 3.72 mV at ff_hot sample 1, against
2.03 mV at reltol 1e-4, because the search's last decision there came out
the other way. The comparator decides within its own offset, so either
code is a correct trim, and the row's limit is 10 mV. That run took 1,537 s
in all, with 987 s for the spec check of loifmixer.toml.

3.4 A run deck rerun outside signoff found no device models
-----------------------------------------------------------

A trim deck copied from a ``signoff sim`` run folder and started with
``ngspice -b`` warned "Unknown model type psp103va" on every MOS and then
stopped with an empty netlist. The kit's compact models are loaded by the
.spiceinit that signoff writes under the run's spice/ folder, not by the
deck. Such a rerun must set SPICE_USERINIT_DIR to that folder.

3.5 A sampled project row ran at typical alone
----------------------------------------------

The two trim rows of signoff/loifmixer.toml (rejection_full_code and
trim_headroom) were given two mismatch samples and no corners. In the
clean-clone sign-off of commit 808d9a1 the sign-off ran them at tt alone,
with both samples, so the headroom row there is 105.9 mV at tt and its
corners went unjudged. Both rows now list the three corners, as the locked
sampled rows do.

3.6 The model bench ran past its time-out
-----------------------------------------

With the two-tone quad test and the 200 ns agreement run, the model bench
took over 10 minutes at every corner when ``make offset-yield`` ran beside
the crossings sweep and the two-tone records, and signoff stopped it, so
that record first came out with an error at each corner. The bench
time-outs of signoff/loifmixer.toml were raised to fit the longer windows
(model 25, main 30, trim 25, noise 15 minutes), and the record was rerun.

3.7 The model bench ran its block runs one after the other
----------------------------------------------------------

The model bench took 7.8 minutes at tt with its block runs and the
agreement run in sequence, and the planted fault gm_replica_width reruns
the whole bench at every corner. Only the quad two-tone run depends on
another, because its test current comes from the frozen-state run. The
bench now starts its runs in threads, each run its own ngspice process on
one thread and at most four at once: the agreement run, the frozen-state
run followed by the quad run, the comparator bisection with its 14 runs in
sequence, and the sweep, DAC and copies runs on the fourth thread. The
figures are read after every run has ended. A failed run fails the bench
with every failure named, and runs not yet started are skipped, but runs
already going are let finish. The mismatch header is written once and
passed to each run that needs it, because the environment is shared by the
threads. ``make offset-yield`` now runs its corners one after the other.

The times below were taken with ``signoff sim`` on the extracted core while
other simulations shared the 8 cores (load average about 5).

====================================================  =========  ========
Run                                                   Wall time  CPU time
====================================================  =========  ========
tt, runs in sequence (commit 4ccf069)                 7.8 min    468 s
tt, runs side by side                                 3.6 min    548 s
ss_cold, runs side by side                            3.2 min    527 s
ff_hot, runs side by side                             3.1 min    514 s
ss_cold, runs side by side, gm_replica_width planted  3.1 min    487 s
====================================================  =========  ========

Every figure that the bench prints at tt, and every data file of its runs,
was the same before and after. The figures at ss_cold and ff_hot equal those
of the sign-off record. The CPU time rose by about 17% at tt, because each
run is slower beside three others on a loaded machine. The frozen-state and
quad runs (3.5 minutes together at tt) now set the wall time, with the
agreement run close behind. With gm_replica_width planted the model's IIP3
was -10.74 dBm at ss_cold, so the iip3 row still fails, and model_agreement
missed as well at 1.04 dB.

3.8 A 20 ns hold after power-up left the DAC without bias
---------------------------------------------------------

With the loop fast until reset release, the cal bench was first given the
same 20 ns hold after power-up as the other benches. At ss_cold both
samples finished in 6 cycles with residuals of 32.1 and 53.4 mV, because the
DAC bias nets start at VDD through their 1 pF bypasses and their 10 uA and
20 uA sinks pull them down at 5 to 20 mV/ns: vbc reached its level about
60 ns after power-up and vbp was still 40 mV above it at 100 ns (scratch
power-up run at ss_cold). vb_lo, which starts at 0 V, took about 40 ns on
the fast loop. The search then kept every bit with a DAC that was still
weak.

cal keeps the power-up ramp and the 100 ns hold, and at ss_cold gives 0.84
and 1.46 mV. The main bench's search and cal_offset start with the supply
and reference current steady, as the mixer does when it shares a supply
that is already up, and hold reset 20 ns after the LO start. The bias start
was not changed: smaller bypasses would pass more of the supply tone into
the DAC's current, which the full-code supply rejection row guards. The
power-up hold stands in signoff/pending.

3.9 One transient for both offset searches, three for trim
----------------------------------------------------------

cal_offset ran its two searches as two 270 ns transients from power-up,
540 ns in all. With the loop fast until reset release and the supply
steady, it now runs one 390 ns transient: release at 23 ns, reset asserted
again with the plant reversed at 190 ns, second release at 223 ns, stop at
390 ns. The second release waits the same 20 ns of start-up and keeps the
clock phase of the first. measure/bench.py holds these times and writes
benches/include/timing.inc (``make timing``); a test fails when the file is
stale. The figures of the two searches are read from the one record, split
at each reset assertion.

trim reads the IF offset at code zero, at full positive and at full negative
code. One transient with code steps was tried (commit 426905a): after the
sign bit flipped, the IF offset settled with a tail of about 100 ns in that
run, so each state after the first needed about 120 ns of settling before its
100 ns window, and one transient would run about 440 ns against three
transients of 120 ns (360 ns), each with its own 20 ns start-up. trim keeps
three transients, down from three of 200 ns (600 ns).

The worst figures of the two benches in the clean-clone sign-off before
(commit 6803e7c, two transients of 270 ns and three of 200 ns, window from
100 ns after the LO start) and after (commit 5753a1a, section 3.10) are
below. Both runs also differ in the loop (section 1.15).

==========================================  ==============  ==============  ===============
Row (worst corner after)                    6803e7c         5753a1a         Limit
==========================================  ==============  ==============  ===============
trim_span (ff_hot)                          56.05 mV        56.08 mV        at least 40 mV
rejection_full_code (ss_cold sample 2)      43.22 dB        39.48 dB        at least 30 dB
trim_headroom (ff_hot sample 1)             79.05 mV        81.18 mV        at least 50 mV
calibration_cycles_plus and _minus          6, 6            6, 6            at most 8
residual_offset_plus (ff_hot)               1.275 mV        1.282 mV        at most 10 mV
residual_offset_minus (ff_hot)              1.203 mV        1.199 mV        at most 10 mV
==========================================  ==============  ==============  ===============

trim's run time at the nine corner and sample runs was 263 to 330 s and
cal_offset's 248 to 310 s (section 3.10). The full-code rejection is the one
figure that moved by more than 3%; section 1.16 gives its cause.

3.10 Time of every sign-off run
-------------------------------

The clean-clone run of .ci/run on commit 5753a1a with an empty HOME took
1,427 s on 8 cores: 71 s for the build and the tests, 1,141 s for the spec
check of signoff/loifmixer.toml, 215 s for its three planted faults, and
the two configurations side by side (runs/signoff/). The clean-clone run of
commit 6803e7c, before the loop ran fast until reset release, took 2,330 s
on the same kind of machine, with 1,525 s for the spec check and 758 s for
the faults. The table below is ``make time-table SOURCE=DIR`` on the
clean clone of commit 5753a1a. Wall s runs from the start of ngspice or of
the bench command to its last log; Thread s is the same for a deck bench
and the sum of its simulations for the model bench, which runs up to four
side by side. A fault's row is the bench that signoff reran with the patch
applied.

=============  ============================  =======  =======  ======  ========
Configuration  Bench                         Corner   Sample   Wall s  Thread s
=============  ============================  =======  =======  ======  ========
loifmixer      cal                           ff_hot   1        207     207
loifmixer      cal                           ff_hot   2        221     221
loifmixer      cal                           ss_cold  1        291     291
loifmixer      cal                           ss_cold  2        303     303
loifmixer      cal                           tt       1        274     274
loifmixer      cal                           tt       2        282     282
loifmixer      cal_offset                    ff_hot   nominal  248     248
loifmixer      cal_offset                    ss_cold  nominal  280     280
loifmixer      cal_offset                    tt       nominal  310     310
loifmixer      cmfb                          ff_hot   nominal  194     194
loifmixer      cmfb                          ss_cold  nominal  101     101
loifmixer      cmfb                          tt       nominal  96      96
loifmixer      main                          ff_hot   1        267     266
loifmixer      main                          ff_hot   2        268     267
loifmixer      main                          ss_cold  1        274     273
loifmixer      main                          ss_cold  2        285     284
loifmixer      main                          tt       1        274     273
loifmixer      main                          tt       2        259     258
loifmixer      model                         ff_hot   nominal  168     416
loifmixer      model                         ss_cold  nominal  194     458
loifmixer      model                         tt       nominal  188     427
loifmixer      noise                         tt       nominal  111     111
loifmixer      sar_bench                     tt       nominal  21      21
loifmixer      sar_flow                      tt       nominal  108     108
loifmixer      trim                          ff_hot   nominal  289     289
loifmixer      trim                          ff_hot   1        274     274
loifmixer      trim                          ff_hot   2        263     263
loifmixer      trim                          ss_cold  nominal  296     296
loifmixer      trim                          ss_cold  1        299     299
loifmixer      trim                          ss_cold  2        286     286
loifmixer      trim                          tt       nominal  295     295
loifmixer      trim                          tt       1        330     330
loifmixer      trim                          tt       2        300     300
loifmixer      cm_loop_mirror_width: cmfb    ff_hot   nominal  87      87
loifmixer      cm_loop_mirror_width: cmfb    ss_cold  nominal  113     113
loifmixer      cm_loop_mirror_width: cmfb    tt       nominal  115     115
loifmixer      gm_replica_width: model       ff_hot   nominal  95      224
loifmixer      gm_replica_width: model       ss_cold  nominal  118     285
loifmixer      gm_replica_width: model       tt       nominal  122     287
loifmixer      sar_keep_polarity: sar_bench  tt       nominal  15      15
mixer_core     core                          ff_hot   nominal  133     133
mixer_core     core                          ss_cold  nominal  138     138
mixer_core     core                          tt       nominal  140     140
=============  ============================  =======  =======  ======  ========

=============  ====  ==============
Configuration  Runs  Thread-minutes
=============  ====  ==============
loifmixer      40    162.1
mixer_core     3     6.8
All            43    168.9
=============  ====  ==============

The runs sum to 168.9 thread-minutes against the budget of 200. cmfb,
noise and core take 96 to 194 s a run; main, trim, cal and cal_offset,
whose transients carry a search or three code states, take 207 to 330 s. The model
bench takes 7 to 8 thread-minutes at each corner, in 2.8 to 3.2 minutes of
wall time. Each planted fault reruns the shortest bench with a binding row
that it fails: cmfb for the loop's mirror (87 to 115 s), the model bench for
the transconductor's replica (the main bench, which also reads that bias,
takes twice as long with its two samples; cmfb was not tried on that
fault), and sar_bench for the search's polarity (15 s).

A second clean-clone run, of commit 515d14f, whose circuits and benches are
those of 5753a1a, took 1,526 s (spec check 1,227 s, faults 236 s), and its
runs summed to 177.6 thread-minutes, so the times move by 5 to 7% from one
run to the next on this machine.

On 2 cores, with each run one thread as here and the model bench's four
simulations sharing the two, the runs need at least 168.9 / 2 = 84.5
minutes; with the 71 s of build and tests and a tail of up to one run of
5.5 minutes, the estimate is 86 to 92 minutes, inside the 120-minute limit
and past the specification's 30 minutes. The I/Q pair's about 250
thread-minutes would take that to about 210 minutes on 2 cores, and to
about 52 minutes of runs on 8.


3.11 Time with the LO path's configuration
------------------------------------------

The clean-clone run of .ci/run on commit 0108516 with an empty HOME took
1,890 s on 8 cores, 1,799 s of it for the three configurations side by
side (runs/signoff/). signoff/loifmixer.toml took 1,560 s for its spec
check and 238 s for its faults, signoff/loifmixer_iq.toml 263 s and 226 s,
signoff/mixer_core.toml 297 s and 4 s. An earlier clean-clone run of commit
41c60df, whose circuits and benches are the same, took 2,049 s while the
crossings record of lo_path shared the machine for part of it, and gave
the same tables. Each configuration starts up to 8 runs at once, so with
three side by side a run waits for a core, and every wall time below is
longer than the same run alone. lo_path took 245 to 261 s a run there and
94 s alone at tt (``signoff sim signoff/loifmixer_iq.toml lo_path --corner
tt --samples 0`` on an idle machine, commit 61d1dc5), and core took 286 to
295 s against 133 to 140 s in the run of section 3.10. The table below is
``make time-table SOURCE=DIR`` on the clean clone of commit 0108516. The
planted fault of the LO path reruns lo_path at every corner with both
samples, because its row has two.

=============  ============================  =======  =======  ======  ========
Configuration  Bench                         Corner   Sample   Wall s  Thread s
=============  ============================  =======  =======  ======  ========
loifmixer      cal                           ff_hot   1        260     260
loifmixer      cal                           ff_hot   2        257     257
loifmixer      cal                           ss_cold  1        346     346
loifmixer      cal                           ss_cold  2        411     411
loifmixer      cal                           tt       1        535     535
loifmixer      cal                           tt       2        549     549
loifmixer      cal_offset                    ff_hot   nominal  252     252
loifmixer      cal_offset                    ss_cold  nominal  319     319
loifmixer      cal_offset                    tt       nominal  335     335
loifmixer      cmfb                          ff_hot   nominal  219     219
loifmixer      cmfb                          ss_cold  nominal  150     150
loifmixer      cmfb                          tt       nominal  139     139
loifmixer      main                          ff_hot   1        527     525
loifmixer      main                          ff_hot   2        534     533
loifmixer      main                          ss_cold  1        531     529
loifmixer      main                          ss_cold  2        535     533
loifmixer      main                          tt       1        530     528
loifmixer      main                          tt       2        541     540
loifmixer      model                         ff_hot   nominal  221     527
loifmixer      model                         ss_cold  nominal  239     565
loifmixer      model                         tt       nominal  233     551
loifmixer      noise                         tt       nominal  154     154
loifmixer      sar_bench                     tt       nominal  27      27
loifmixer      sar_flow                      tt       nominal  104     104
loifmixer      trim                          ff_hot   nominal  322     322
loifmixer      trim                          ff_hot   1        338     338
loifmixer      trim                          ff_hot   2        332     332
loifmixer      trim                          ss_cold  nominal  365     365
loifmixer      trim                          ss_cold  1        337     337
loifmixer      trim                          ss_cold  2        327     327
loifmixer      trim                          tt       nominal  388     388
loifmixer      trim                          tt       1        379     379
loifmixer      trim                          tt       2        375     375
loifmixer      cm_loop_mirror_width: cmfb    ff_hot   nominal  100     100
loifmixer      cm_loop_mirror_width: cmfb    ss_cold  nominal  115     115
loifmixer      cm_loop_mirror_width: cmfb    tt       nominal  115     115
loifmixer      gm_replica_width: model       ff_hot   nominal  109     248
loifmixer      gm_replica_width: model       ss_cold  nominal  127     315
loifmixer      gm_replica_width: model       tt       nominal  133     295
loifmixer      sar_keep_polarity: sar_bench  tt       nominal  17      17
loifmixer_iq   lo_path                       ff_hot   1        245     245
loifmixer_iq   lo_path                       ff_hot   2        261     261
loifmixer_iq   lo_path                       ss_cold  1        247     247
loifmixer_iq   lo_path                       ss_cold  2        257     257
loifmixer_iq   lo_path                       tt       1        255     255
loifmixer_iq   lo_path                       tt       2        253     253
loifmixer_iq   lo_driver_phase: lo_path      ff_hot   1        213     213
loifmixer_iq   lo_driver_phase: lo_path      ff_hot   2        211     211
loifmixer_iq   lo_driver_phase: lo_path      ss_cold  1        223     223
loifmixer_iq   lo_driver_phase: lo_path      ss_cold  2        220     220
loifmixer_iq   lo_driver_phase: lo_path      tt       1        210     210
loifmixer_iq   lo_driver_phase: lo_path      tt       2        200     200
mixer_core     core                          ff_hot   nominal  291     291
mixer_core     core                          ss_cold  nominal  286     286
mixer_core     core                          tt       nominal  295     295
=============  ============================  =======  =======  ======  ========

=============  ====  ==============
Configuration  Runs  Thread-minutes
=============  ====  ==============
loifmixer      40    220.9
loifmixer_iq   12    46.6
mixer_core     3     14.5
All            55    282.1
=============  ====  ==============

The runs sum to 282.1 thread-minutes as measured, against 168.9 in the run
of section 3.10 with two configurations, the difference being waiting for
cores. The pair's benches are estimated from lo_path alone, which
simulates 55.4 ns of two cores, their loops and the LO path in 94 s, about
1.7 s a nanosecond. With the comparators and DACs of both channels (about
a third more) iq's 120 ns would take about 4.5 minutes and iq_cal's 200 ns
(reset released 20 ns after the LO start, nine clock cycles) about 7.5
minutes, 27 and 45 thread-minutes for six runs each at one run a core. On
that basis the single channel (168.9), lo_path with its fault (12 runs,
19 thread-minutes), iq and iq_cal and a planted fault of the pair on a
short bench (about 10) come to about 270 thread-minutes, inside the 400 of
design review DR30, and about 34 minutes of runs on 8 cores. Measured as
this run measured them, with the waiting included, the same runs would
come near 500 thread-minutes, so the pair's own clean-clone run must be
timed before its configuration is final. On 2 cores the single channel and
the LO path alone need at least (168.9 + 19) / 2 = 94 minutes, and the
pair would take that to about 135 minutes, past the 120-minute limit.

3.12 The planted-offset run kept the code-zero sources
-----------------------------------------------------

The first ``make iq-psr-offset`` (commit e284028) searched both channels
with the plant in, then failed at every corner in the measured run with a
singular matrix at vmq3. The bench drops the pair run's code-zero pin
sources before adding the found codes, and its pattern looked for names
such as Vm4i where the deck has Vmi4, so each pin had two sources. The
pattern now matches the deck's names, the bench refuses a run unless
exactly 14 sources are replaced, and a test reads benches/iq_run.sp
against the pattern.

3.13 Time with the pair
-----------------------

Before the pair's benches went into signoff/loifmixer_iq.toml, one run of
each was timed at tt on the nominal die (``signoff sim
signoff/loifmixer_iq.toml BENCH --corner tt --samples 0``). iq took 224 s
and 267 s of threads, the pair and the single channel's reference running
side by side, and iq_cal took 554 s, each with one other run on the
machine. On that basis, with the single channel's 168.9 thread-minutes of
section 3.10 and lo_path's 94 s, the three configurations come to about
297 thread-minutes: the single channel 168.9, lo_path and its fault 19,
iq and its fault 53.4 and iq_cal 55.4. That is inside the 400 of design
review DR30, and the configuration was written with iq_cal, iq and a fault
of the pair aimed at iq.

The clean-clone run of .ci/run on commit 2dcc194 with an empty HOME took
2,833 s on 8 cores, 2,742 s of it for the three configurations side by
side, and every configuration ended SIGNOFF PASS. signoff/loifmixer.toml
took 2,440 s for its spec check and 300 s for its faults,
signoff/loifmixer_iq.toml 2,101 s and 621 s, signoff/mixer_core.toml 337 s
for its spec check, 26 s for DRC and 5 s for its fault. That is inside the
60-minute budget and misses the specification's 30-minute aim. The table
below is ``make time-table SOURCE=DIR`` on that clone.

=============  ============================  =======  =======  ======  ========
Configuration  Bench                         Corner   Sample   Wall s  Thread s
=============  ============================  =======  =======  ======  ========
loifmixer      cal                           ff_hot   1        563     563
loifmixer      cal                           ff_hot   2        594     594
loifmixer      cal                           ss_cold  1        778     778
loifmixer      cal                           ss_cold  2        769     769
loifmixer      cal                           tt       1        694     694
loifmixer      cal                           tt       2        680     680
loifmixer      cal_offset                    ff_hot   nominal  375     375
loifmixer      cal_offset                    ss_cold  nominal  500     500
loifmixer      cal_offset                    tt       nominal  587     587
loifmixer      cmfb                          ff_hot   nominal  379     379
loifmixer      cmfb                          ss_cold  nominal  280     280
loifmixer      cmfb                          tt       nominal  256     256
loifmixer      main                          ff_hot   1        654     652
loifmixer      main                          ff_hot   2        655     653
loifmixer      main                          ss_cold  1        669     667
loifmixer      main                          ss_cold  2        677     675
loifmixer      main                          tt       1        687     684
loifmixer      main                          tt       2        694     692
loifmixer      model                         ff_hot   nominal  299     706
loifmixer      model                         ss_cold  nominal  382     884
loifmixer      model                         tt       nominal  360     861
loifmixer      noise                         tt       nominal  196     196
loifmixer      sar_bench                     tt       nominal  35      35
loifmixer      sar_flow                      tt       nominal  122     122
loifmixer      trim                          ff_hot   nominal  816     816
loifmixer      trim                          ff_hot   1        517     517
loifmixer      trim                          ff_hot   2        491     491
loifmixer      trim                          ss_cold  nominal  824     824
loifmixer      trim                          ss_cold  1        487     487
loifmixer      trim                          ss_cold  2        493     493
loifmixer      trim                          tt       nominal  829     829
loifmixer      trim                          tt       1        587     587
loifmixer      trim                          tt       2        520     520
loifmixer      cm_loop_mirror_width: cmfb    ff_hot   nominal  115     115
loifmixer      cm_loop_mirror_width: cmfb    ss_cold  nominal  160     160
loifmixer      cm_loop_mirror_width: cmfb    tt       nominal  168     168
loifmixer      gm_replica_width: model       ff_hot   nominal  133     292
loifmixer      gm_replica_width: model       ss_cold  nominal  165     397
loifmixer      gm_replica_width: model       tt       nominal  165     398
loifmixer      sar_keep_polarity: sar_bench  tt       nominal  21      21
loifmixer_iq   iq                            ff_hot   1        661     821
loifmixer_iq   iq                            ff_hot   2        645     803
loifmixer_iq   iq                            ss_cold  1        660     821
loifmixer_iq   iq                            ss_cold  2        687     847
loifmixer_iq   iq                            tt       1        682     843
loifmixer_iq   iq                            tt       2        684     842
loifmixer_iq   iq_cal                        ff_hot   1        1416    1416
loifmixer_iq   iq_cal                        ff_hot   2        1369    1369
loifmixer_iq   iq_cal                        ss_cold  1        1445    1445
loifmixer_iq   iq_cal                        ss_cold  2        1440    1440
loifmixer_iq   iq_cal                        tt       1        1714    1714
loifmixer_iq   iq_cal                        tt       2        1660    1660
loifmixer_iq   lo_path                       ff_hot   1        310     310
loifmixer_iq   lo_path                       ff_hot   2        313     313
loifmixer_iq   lo_path                       ss_cold  1        228     228
loifmixer_iq   lo_path                       ss_cold  2        240     240
loifmixer_iq   lo_path                       tt       1        232     232
loifmixer_iq   lo_path                       tt       2        233     233
loifmixer_iq   iq_q_lo_crossed: iq           ff_hot   1        302     365
loifmixer_iq   iq_q_lo_crossed: iq           ff_hot   2        297     368
loifmixer_iq   iq_q_lo_crossed: iq           ss_cold  1        331     432
loifmixer_iq   iq_q_lo_crossed: iq           ss_cold  2        323     428
loifmixer_iq   iq_q_lo_crossed: iq           tt       1        322     425
loifmixer_iq   iq_q_lo_crossed: iq           tt       2        317     421
loifmixer_iq   lo_driver_phase: lo_path      ff_hot   1        104     104
loifmixer_iq   lo_driver_phase: lo_path      ff_hot   2        111     111
loifmixer_iq   lo_driver_phase: lo_path      ss_cold  1        165     165
loifmixer_iq   lo_driver_phase: lo_path      ss_cold  2        159     159
loifmixer_iq   lo_driver_phase: lo_path      tt       1        166     166
loifmixer_iq   lo_driver_phase: lo_path      tt       2        165     165
mixer_core     core                          ff_hot   nominal  331     331
mixer_core     core                          ss_cold  nominal  336     336
mixer_core     core                          tt       nominal  327     327
=============  ============================  =======  =======  ======  ========

=============  ====  ==============
Configuration  Runs  Thread-minutes
=============  ====  ==============
loifmixer      40    339.9
loifmixer_iq   30    314.8
mixer_core     3     16.6
All            73    671.3
=============  ====  ==============

As measured, the runs sum to 671.3 thread-minutes, which misses the 400
of DR30. The figure counts waiting for cores: each configuration starts up
to 8 runs, so 24 runs and iq's reference threads shared 8 cores during the
spec phase (load average 16), and each run took two to three times its
time alone (iq 645 to 687 s against 224 s, iq_cal 1,369 to 1,714 s against
554 s, lo_path 228 to 313 s against 94 s). The sign-off phase offered
2,742 s on 8 cores, 365.6 core-minutes, so the runs used no more CPU than
that, and the estimate from runs alone is the 297 above. On 2 cores that
estimate needs about 149 minutes, past the 120-minute limit of CI, and the
bound of 365.6 core-minutes about 183 minutes.

3.14 Two sweeps started together broke the pair's library build
---------------------------------------------------------------

``make iq-psr-offset`` and ``make crossings`` were started within a second
of each other, and both ran the cosim prerequisite while the pair's library
was new. Its rule empties build/cosim/iq before vlnggen runs, so one build
removed the other's objects and the planted-offset sweep stopped after 9 s
with no run made. The sweep was restarted once the library existed. Sweeps
that run side by side must start after one ``make cosim``, as .ci/run does
with ``make all``.

4. Drawn core
=============

The failures below were met while layout/mixer_core.py was drawn and checked
with `signoff extract` and `signoff run signoff/mixer_core.toml --only drc,lvs`.

4.1 Some PCells were missing from the written GDS
-------------------------------------------------

KLayout left some PCell variants (the cmim) out of the GDS that it wrote for
the kit's devices, with no warning. Each PCell is now converted to a static
cell before the file is written and read into gdstk.

4.2 The layout script could not import gdstk
--------------------------------------------

Only the shell's python3 had gdstk, while the script runs under the kit
tools' Python for the klayout module. `make deps` now installs
requirements.txt into both interpreters.

4.3 Via arrays broke the array spacing rule
-------------------------------------------

Arrays of more than 3 by 3 cuts need 0.29 um between cuts rather than the
0.22 um minimum (V1.b1 to V4.b1), which gave about 1,400 DRC errors. Every
via array is now drawn at 0.29 um.

4.4 Gate contacts lacked poly enclosure
---------------------------------------

On the 0.2 um transconductor fingers the gate bar ended flush with the outer
fingers and left 0.02 um of poly around the end contacts (Cnt.d). The bar
now extends to give the 0.07 um required.

4.5 The quad's LO connectors loaded one twin
--------------------------------------------

Each LO gate connector ran 0.3 um from one twin's connector, which added
about 2 fF to if_p and 0.5 fF to s_p, and the lo_p block sat 2.7 um from the
d_n coupler and added 0.95 fF to d_n. The gate connectors now keep 1.8 um
from the others and the quad and LO blocks moved 6 um to the right, which
brings every twin within 0.5 fF in the extracted netlist.

4.6 The noise bench froze a net that no longer existed
------------------------------------------------------

Once every bench simulated the extracted core, the noise bench's freeze
currents still named the schematic's hierarchical gate nets
(xdut.xcore.xq.g_p). The extracted core is flat, so ngspice made new
floating nodes, the LO never froze and the estimate read 46.6 dB at tt. The
currents now name the flat nets (xq_g_p, xq_g_n), and each frozen state
writes its gate split, which the measurement refuses below 0.35 V or with
the wrong sign. The estimate on the extracted core is then 6.7 dB at tt.
The same change in cmfb first stopped with "no such vector gate_split" at
ff_hot, because the deck's .save line dropped the gate nets before the
operating point was read. They are now saved as well.

4.7 The input blocks broke the antenna ratio of the transconductor gates
------------------------------------------------------------------------

The kit's antenna deck (antenna.drc on one thread, with the options that
``make layout-report`` now uses) found 96 violations in the layout of commit
81dd4ad, one on each of the 32 transconductor
fingers in each of Ant.b_Metal5, Ant.b_TopMetal1 and Ant.b_TopMetal2. Each
gate line reached the Metal5 bottom plate of its 4.5 pF input block through
a via stack, and the plate alone gave a Metal5 ratio of 213.6 against the
limit of 200 (216.1 cumulative). The plate now joins the gate line only
through a short TopMetal1 jumper beside the block, so that it is not
connected to the gate while Metal1 to Metal5 are etched. The rerun found no
violation, and DRC and LVS of the core still pass. The quad's gates, on the
18 um LO blocks, stayed below the limit before and after.

4.8 The quad rows ended in open diffusion
-----------------------------------------

The outer halves of each quad row had no poly beside their outer fingers,
while every inner half faced a neighbour, which gives the switches a
systematic threshold difference that mismatch samples do not show. Each
quad row now has a dummy poly finger at each end, 0.34 um from the Activ
edge as in the transconductor row, and every dummy of both arrays is tied
through a poly contact to the Metal1 of its substrate ring. The
transconductor's two dummies were floating poly before and are tied the
same way now. The dummies lie on field oxide, so LVS sees no device and the
schematic is unchanged. The top-row dummies are tied upwards and the bottom
row's downwards, so each row's dummies cross the lines of that row only and
the twins stay balanced. The transconductor's left dummy is tied above the
axis and the right one below, so each gate line crosses one. After the
change the largest twin difference in the extracted netlist is 0.25 fF (d),
as before.

5. Model
========

The notes below come from runs of the model bench at tt, ss_cold and ff_hot
with ``signoff sim signoff/loifmixer.toml model --corner C`` on the
extracted core.

5.1 The DC gm read the gain 1 dB low
------------------------------------

With gm1 from the DC sweep of the transconductor (14.46 mS at tt) the
model's gain was 1.07 dB below the whole-circuit transient at tt, which
fails model_agreement. At 5.5 GHz the drain node sees the couplers and the
quad, and the transconductor's gm there is 15.46 mS. The gain now uses gm at
the RF, taken as drain voltage over gate voltage divided by the drain-node
impedance in the frozen-LO AC run. The DC gm1 and gm3 are used only for the
third order. The error is then 0.35 to 0.48 dB at the three corners.

5.2 Every mismatch copy drew the same numbers
---------------------------------------------

The model rows run without mismatch samples, so the sign-off header loads
the corner libraries without mismatch, and the eight comparators, four DACs
and four whole circuits that give the yield's sigmas came out identical.
The bench now switches the header's corner libraries to their mismatch
versions for those decks alone, and prints which instances gave each sigma.

5.3 A piecewise-linear source kept its last slope
-------------------------------------------------

The test current at d_p and d_n steps through three amplitudes in one
transient, set by ``pwl()`` in a B-source. Past its last point the function
extrapolates the last slope, so the third window ramped instead of holding.
The table now ends with a flat point after the last window.

5.4 The model's IIP3 read 6.8 dB high against the two-tone run
--------------------------------------------------------------

The first model took the quad side's third order from a single-tone test
current, whose transfer fell only 0.9% from 0.1 to 0.5 mA a side, and gave
+0.71 dBm at tt against -6.11 dBm from the two-tone run (runs/two_tone.csv).
A single tone has a constant envelope, so the test could not show the beat
of section 1.14. The quad side is now driven by a two-tone test current at
the drains (benches/model/quad_two_tone.sp) at the drain current that the
transconductor delivers at -30 dBm a tone, with the coils, the load and the
common-mode loop in place. Both products are read with their phase against
the tones, so the quad side's ratio keeps its sign and its phase at the
beat, and the model adds it to the transconductor's cubic from the DC sweep.
At tt the quad side alone gives -5.0 dBm and the transconductor alone
+5.8 dBm, because its cubic term is expansive at the drain voltage that the
coils hold. The model now agrees with the two-tone record within 0.3 dB at
the three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Two-tone
     - Model
     - Model less two-tone
     - IM3 slope
   * - tt
     - -4.70 dBm
     - -4.87 dBm
     - -0.17 dB
     - 2.95
   * - ss_cold
     - -6.11 dBm
     - -6.40 dBm
     - -0.29 dB
     - 2.86
   * - ff_hot
     - -3.41 dBm
     - -3.41 dBm
     - 0.00 dB
     - 3.01

The figures come from `make two-tone CORNER=tt`, `ss_cold` and `ff_hot` at
commit 528d8d0 (extracted core and model bench at the same corner).

6. Logic flow
=============

6.1 The power grid did not fit the core
---------------------------------------

The first run of ``make flow`` stopped at the power grid with PDN-0185,
because the platform's TopMetal1 straps (75.6 um pitch, 13.6 um offset) do
not fit a core 52 um wide. flow/pdn.tcl keeps the platform's ring and
Metal1 rails and ends the rails on the ring, with no straps.

7. LO path of the I/Q pair
==========================

The pair's LO path is lo_polyphase followed by lo_buffer. lo_buffer is two
current-steering nMOS pairs, one for I and one for Q, each with a tail
mirrored from the reference and a tuned load: a lumped 6 nH coil of Q 10
from each drain to VDD, 1.4 pF into the quad port and 1 kohm of rppd from
the port to vss. The plan's regulated rail and inverter chains were built
first and dropped for the reasons below. The port amplitude is set by the
tail current and the tank, so it follows neither VDD nor the inverter
edges. Unless a section says otherwise, the figures come from lo_path
(extracted cores, nominal die) on scratch configurations that add the
crossing corners, which are not part of the repository.

7.1 The regulated rail could not carry the LO's start
-----------------------------------------------------

The first cut of lo_rail (commit 278d601, benches/blocks/lo_rail.sp at that
commit, schematic) was a 300 um pMOS pass device under an OTA, its
reference three rppd units carrying a copy of the reference current, and a
240 pF reservoir (0.16 mm2) that set the dominant pole. The block bench
gave a phase margin of 57.3 to 66.9 degrees and a rail of 0.770 to
0.947 V over the three corners and four crossings, but the 30 MHz tone on
VDD reached the rail only 8.6 to 14.5 dB down, the rail took 160 to 394 ns
to start after VDD, and a 3.5 mA load step from no load pulled it below
0.5 V with no recovery within 80 ns. At 1.08 V the pass device sits in
triode, so its conductance passes the tone, and a loop crossing 3 to
4.5 MHz cannot answer a load that starts with the LO inside the 20 ns
start-up wait. In lo_path with the first chain cut (tt, both samples) the
rail averaged 0.63 to 0.66 V over the window instead of 0.86 V. By
estimate, recovering inside the wait needs a crossing near 100 MHz on that
reservoir. The rail was dropped, and lo_rail.sp was removed with it.

7.2 Inverter chains took 15 to 18 mW and missed the window at hot crossings
---------------------------------------------------------------------------

The first chain cut (commit 71641b1, its block bench with the rail as a
bench source) had the rppd-loaded pre-amplifiers, five AC-coupled inverter
stages a chain and a 1.32 pF divider. It gave 0.460 V at the ports at tt,
0.476 V at ss_cold and 0.418 V at ff_hot, but 0.342 V at ss, 85 C, 1.08 V
with bcs passives and 0.385 V at ss, -40 C, 1.08 V with bcs passives, drew
15.2 mW at tt counted at VDD, and its quadrature error with mismatch was
1.79 and 1.35 degrees at ss_cold. A second cut, not kept, held the window
at the crossings (0.403 V at ss_hot) with a series rppd in each divider,
but drew 17.8 mW at tt and gave 1.96 degrees in one ss_cold sample. A
sensitivity run of that cut showed that the kit draws a length mismatch of
about 2 nm for each instance, which at minimum length moves a pMOS stage's
delay by 0.45 to 0.64 degrees. The
chains' own switching dominates the power, and every stage adds delay
mismatch.

7.3 A pre-amplifier ahead of the tuned drivers carried VDD into the drive
-------------------------------------------------------------------------

With the rppd-loaded pre-amplifiers of the chain cut kept in front of the
tuned drivers, the port amplitude at ff, 85 C fell from 0.406 V at 1.32 V
to 0.370 V at 1.08 V, and the 30 MHz tone on VDD reached the drive
amplitude only 14.8 to 16.6 dB down at tt. The pre-amplifier's output sits
0.52 V below VDD, so at 1.08 V its devices enter triode at the peaks and
its gain follows the supply. The drivers now take the polyphase outputs
directly through 0.6 pF couplers. They are themselves the current-biased
differential pairs with mirrored tails that the first stage must be at
ss_cold. Their gain at 5.48 GHz from the polyphase output to the port,
differential over differential, is 2.36 at tt, 2.44 at ss_cold and 1.96 at
ss, 85 C, 1.08 V with bcs passives (benches/blocks/lo_buffer.sp, schematic
cores with vb_lo held at 0.25 V, commit 61d1dc5), against the 1.5 that the
first stage needs at the slow corners.

7.4 The bias sources followed the supply
----------------------------------------

The gate bias of the drivers came from a 0.13 um pMOS copy of a diode, so
its current, and with it the tail voltage, moved with VDD. At 0.5 um the
copy holds, and the tone on the drive amplitude fell from 22.5 dB below the
supply tone to 24.2 dB (tt, scratch runs that also changed the coil and the
tail, so the share of each change was not separated).

7.5 Centring the window
-----------------------

The drivers steer their tails only partly with the 0.25 V phases, so the
amplitude follows the pairs' gm as well as the rppd and the tail. With
12 um pairs the hot crossings fell 13% below tt against 5% above at
ss_cold. The pairs were widened to 24 um, the couplers raised from 0.3 to
0.6 pF so that more of each phase reaches the gate, and the coil set near
the tank's peak (6 nH, 1.7 mA tails). The nominal die then gives 0.441 V at
tt, 0.461 V at ss_cold, 0.423 V at ff_hot, 0.406 V at ss, 85 C, 1.08 V with
bcs passives, 0.471 V at ff, -40 C, 1.32 V with wcs passives, 0.405 V at
ff, 85 C, 1.08 V with bcs passives and 0.442 V at ss, -40 C, 1.08 V with
bcs passives, inside 0.40 to 0.50 V everywhere, with 3.4 to 4.5 mW from
VDD and a quadrature error of 0.22 to 0.30 degrees.

At the four crossings with both mismatch samples (``make crossings
CROSSING_BENCHES=lo_path``, runs/crossings_lo_path.csv, commit 30f585a) the
ports read 403.8 mV (ff, 85 C, 1.08 V, bcs, sample 2) to 474.6 mV (ff,
-40 C, 1.32 V, wcs, sample 1), the quadrature error 0.24 to 0.40 degrees,
and all eight runs pass the rows of lo_path. The two hot crossings at
1.08 V keep 3.8 to 7.3 mV above the window's floor, the least margin in
the LO path.

7.6 Power of the drivers
------------------------

The drivers draw their tails from VDD whatever the swing, so their budget
is the DC current: two tails of 1.7 mA, the 50 uA reference and the 88 uA
of the bias replica, 3.54 mA or 4.25 mW at 1.2 V by hand from the sizes.
The tails' simple mirrors sit at a lower drain voltage than the reference
diode and give a little less, so lo_path reads 3.3 to 4.5 mW over the
corners and samples of the sign-off. The tanks return the ports' reactive
energy, so the RF power actually left in them is V^2 / 2R for each port,
0.44 V squared over twice about 670 ohm (1 kohm of rppd beside the coil's
2.07 kohm), 0.14 mW a port and 0.58 mW for the four. Driving the same four
ports rail to rail costs C V^2 f of their capacitance whatever the
amplitude, 6.3 mW for 0.2 pF at 1.2 V (design review DR22), and the chain
cut of section 7.2 drew 15.2 mW at tt.

7.7 The drive still carries part of the supply tone
---------------------------------------------------

The 30 MHz tone on VDD reaches each port's amplitude 19.3 to 23.8 dB below
the tone in the sign-off's lo_path runs and 19.9 to 22.1 dB at the
crossings, about 0.25% of modulation at worst. The coils hold the drains at
VDD, so the pairs' drain voltage, the tails' mirrors and the gate bias all
see the tone; which of them carries it was not separated. With the
quad current's sensitivity of 3.4 to the drive (design review DR21), that
is about 0.85% of quad current, or roughly 35 dB of supply rejection with
20 mV of offset left at code zero and 30 dB with the 38 mV of
`make iq-psr-offset`. The pair's own runs did better than that estimate.
With 38 mV planted in channel I and both channels trimmed
(runs/iq_psr_offset.csv, nominal die, commit 379e9bb with uncommitted
edits to the documents and signoff/pending only), channel I gave 43.4 dB
at tt, 40.2 dB at ss_cold and 46.7 dB at ff_hot, and channel Q, left at
code zero by its own search, 53.4 to 61.8 dB. At code zero the iq bench
gave 52.0 dB for channel I at tt.

8. I/Q pair
===========

spice/loifmixer_iq.sp is one bias_gen, two mixer_channel instances (I and
Q) and the LO path of section 7. The bias generator and channel I come
first, as in loifmixer.sp, so channel I draws the single channel's
mismatch for the same seed. The pair has no lo_rail (section 7.1), and it
has a reset pin, rst_n, shared by both searches. The iq bench runs the pair
at code zero as the main bench runs the single channel, and beside it a
short run of the single channel on the same seed for the quad current
row. iq_cal runs both searches on one clock.

8.1 Two d_cosim instances lost the second search
------------------------------------------------

The first cut of iq_cal gave each channel its own d_cosim instance of
build/cosim/offset_sar.so. Two instances on one model card crashed ngspice
45 after a warning of a duplicate place in cm_irreversible(). With two
model cards and distinct irreversible values the run completed, but
channel Q's outputs never changed and its done never rose, with no
warning. The Verilator shim keeps its memory of the outputs in one static
array, so the second instance of a library overwrites the first's. Only
two copies of the library with distinct irreversible values gave each
channel its own code, checked in both instance orders on small decks. The
pair's searches now run in one instance of their own library,
rtl/offset_sar_iq_cosim.sv with two offset_sar instances on one clock and
reset, built by ``make cosim`` as build/cosim/offset_sar_iq.so. Alone on a
small deck it gave the codes worked by hand for both channels, done at
130.07 ns.
