.. ------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

=======================
loifmixer design notes
=======================

Each failure below was met in simulation while the first cut was built, and
every figure is from schematic transistors at tt unless a corner is named.
Sections 1.1 to 1.8 and 1.11 come from block testbenches (core with bias and
common-mode loop, DAC into rppd loads, comparator with rppd sources) that
were run during design and are not part of the repository, as is the
Icarus smoke bench of section 2.1. Sections 1.9, 1.10 and 3.2 name the
project bench that showed them, and section 3.1 a 20 ns transient of the whole
circuit.

1. Analog blocks
================

1.1 Wide single-finger devices gave wrong currents
---------------------------------------------------

An sg13_lv_pmos drawn as one 30 um finger carried 7 uA where the same width
in six fingers carried 56 uA. Every device is now fingered at 5 um or less.
The sizing tables sweep a single 10 um finger, so they read about 10% off
for fingered devices, and sizes taken from them were checked in the block
benches.

1.2 The transconductor replica biased the pair at 1.08 mA
----------------------------------------------------------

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
---------------------------------------------------

The merged transconductor drain, coupler and quad source node came out near
100 fF rather than 210 fF, so 8 nH coils resonated too high. The coils are
10 nH. They must be retuned whenever the switch or pair geometry changes.

1.5 DAC code steps disturbed vbc
--------------------------------

Steering cascodes of W 8 um and L 0.5 um returned about 0.3 pC to vbc at
every code change. vbc rose 60 to 80 mV and the full-code current sagged 10%
for over 50 ns. Minimum-length cascodes and small drivers bring the bump to
about 10 mV.

1.6 The DAC source left saturation during a code change
--------------------------------------------------------

The pull-up turned the old cascode off about 2 ns before the new one turned
on, so the shared source node rose 0.17 V and disturbed vbp. The driver now
has a weak, long pull-up and a strong switch to vbc, so the new path
conducts first.

1.7 Comparator offset sigma was 6.2 mV
---------------------------------------

With a strong tail and small latch devices the latch mismatch reached the
input almost undivided. A weak tail, larger latch nMOS and a 24 um2 input
pair brought sigma to 2.03 mV over seeds 1 to 20 at tt, and 1 mV still
resolves in 3.2 ns at ss_cold.

1.8 The DAC unit current ran 5% low
------------------------------------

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

1.11 The quad current is 5.6% high at ff_hot (open)
---------------------------------------------------

In the block bench at ff_hot the quad carried 1.109 mA against a budget of
1.05 mA within 5%. About 2% is loop error, because vb_lo sits at 0.18 V and
the OTA output device is near triode, and the rest is the resistor ratio of
section 1.10. No figure of the specification depends on it, and it is
recorded here as an open budget item.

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
(runs/crossings.csv) both signs trimmed to 0.17 mV in 6 cycles, and
signoff left the residual rows unread because a value so far under the
10 mV limit looked like one printed in volts. The residual figures of cal
and cal_offset are printed in mV, so both benches list them in as_printed.
The rerun of cal_offset at the four crossings is in
runs/crossings_cal_offset.csv.
