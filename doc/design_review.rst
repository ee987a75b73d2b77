.. ------------------------------------------------------------------
.. design_review.rst  plan review faults and their coverage
.. ------------------------------------------------------------------

=========================
loifmixer design review
=========================

1. Result
=========

The plan was reviewed before design by reading and hand calculation against the
specification and the locked limits. Each fault below was shown with a failing
case, and the plan was changed for it. The table gives the covering test or run,
and states plainly where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The quad sources are grounded at IF through the coils, so each IF node
       carries the on switch's output resistance. At L 0.13 um and 0.5 mA it is
       about 2 kohm, the load falls to 594 ohm and gain falls by 2.6 dB.
     - high
     - Switches of L 0.2 um or more with output resistance of at least six
       times the load. Every IF budget uses R_IF, the load in parallel with it.
     - main (conversion_gain rows) and trim (span_mv) at every corner. The switch
       output resistance is cited beside the devices in lo_quad.sp.
   * - DR2
     - The quad DC current follows mobility and LO swing, and rppd spreads, so
       the IF drop spans 0.25 to 0.70 V. At ss_cold with code +31 the DAC stack
       runs out of headroom, and at the other end the switches enter triode.
     - high
     - cm_loop drives vb_lo so that the IF drop equals a reference current
       through an rppd matched to the load (0.42 V). The DAC stack needs about
       0.2 V, and its headroom is budgeted at full code.
     - cmfb (phase_margin_deg), trim (span_mv, headroom_mv at codes +31 and -31)
       at every corner, and at the four crossings by `make crossings`
       (runs/crossings.csv).
   * - DR3
     - Keeping a bit while the polarity holds truncates, so the residual lies
       between 0 and 1 LSB and the budget reaches 10.7 mV at ss_cold.
     - medium
     - A half-unit cell on the sign side centres the residual on zero. It
       turns on with done, not with the sign, because during the search it
       would shift every threshold by the same half LSB and leave the
       residual between 0 and 1 LSB. The comparator input pair is 24 um2 a
       device.
     - cal (residual_mv) at every corner with two samples, sar_bench
       (residual against half an LSB plus the comparator offset over -45 to
       +45 mV) and the model's 1000-draw yield (offset_yield_pct) at every
       corner.
   * - DR4
     - With the comparator enabled by busy, the first falling edge after reset
       release registers whatever the latch held since the operating point, and
       a wrong sign leaves the offset plus about 60 mV.
     - high
     - The comparator is clocked whenever done is low, through reset too, and
       done stops its clock.
     - cal (residual_mv, cycles) at every corner, and sar_bench, which
       releases reset 0.1 ns before and after both clock edges and in the
       middle of a search.
   * - DR5
     - The kit draws mismatch in expansion order, so an extracted core in main
       and a schematic in cal gave different samples to every later block.
     - medium
     - loifmixer.sp expands strongarm, trim_dac, bias_gen and cm_loop before
       mixer_core. main trims its own sample, and both benches print
       offset_before_mv.
     - main and cal offset_before_mv at each corner and seed.
   * - DR6
     - With vbp bypassed to vss, a 10 mV supply tone moves the full-code DAC
       current by 3.9 uA and supply rejection falls to 10 dB on a die with a
       large code.
     - medium
     - vbp and vbc come from pMOS diodes on vdd and are bypassed to vdd.
       Supply rejection is also measured at codes +31 and -31.
     - trim (rejection_full_code_db, a project row) and main
       (supply_rejection) at every corner.
   * - DR7
     - Coil loss, the transconductor's gds and the input divider take the
       typical gain to 10.5 to 11.6 dB, and the lowest gain is at ss, 85 C with
       bcs passives, outside the CI corners.
     - medium
     - Coils of 7 nH or more, transconductor L 0.2 um with 15 mS a side, input
       blocks of 4 pF or more. Targets of 13.5 dB at tt and 9 dB at the ss,
       85 C, bcs crossing.
     - main at every corner, and at the ss, 85 C, bcs crossing by `make
       crossings` (runs/crossings.csv).

2. Second review
================

A second reading of the plan against the specification found the cases below.
Each was checked against the design as built, and the table says how it is
covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Nothing bounds the time from valid supply, reference current and LO to
       reset release. The LO raises the quad current until cm_loop recovers, so
       a search started early compares compressed IF nodes and freezes a wrong
       code.
     - README.md (section 3) states the minimum reset hold of 100 ns after
       supply, iref and LO are valid. cal ramps the supply and iref, starts
       the LO and holds reset for exactly that time.
     - cal (cycles, residual_mv) at every corner with two samples.
   * - R2
     - The common-mode loop had a phase-margin budget but no settling budget,
       while main starts its analysis 20 ns after the LO starts.
     - A settling budget: 20 ns after the LO starts, the IF common mode is
       within 3% of its largest excursion from the final value, with at
       least 45 degrees of margin.
     - cmfb (cm_settle_pct, a project row) at every corner.
   * - R3
     - The model agreement row bounds cg_error_db only from above, so a model
       that reads low would pass if the figure were signed.
     - cg_error_db is defined as the magnitude of the model gain less the
       extracted gain, and its measurement is tested with a model that reads
       too low and one that reads too high.
     - model (cg_error_db) at every corner. tests/test_model.py checks that a
       model reading 1.5 dB low and one reading 1.5 dB high both give
       1.5 dB, over the 1 dB limit.

3. Corners, layout, model and flow
==================================

The first cut was simulated at the three corners, and the plan's sections on
the drawn core, the two sign-off configurations, the model, the logic's own
bench and flow and the run time were read and recomputed by hand. Seven more
faults were shown, and the plan was fixed for each. The table gives the run
that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR8
     - The two mismatch samples give 0.9 to 1.8 mV of offset before trim, so
       every calibration in CI ends at code 0 or 1. No upper bit, large DAC
       step or full-swing sign path is exercised at a corner.
     - high
     - A cal_offset bench plants +38 mV and then -38 mV with a bench current
       into one IF node, both signs in one ngspice session, with project rows
       for cycles (at most 8) and residual (at most 10 mV) at every corner.
     - cal_offset in signoff/loifmixer.toml at every corner. `make mismatch`
       adds 20 seeds of cal at tt and ss_cold, recorded in
       runs/mismatch_cal.csv.
   * - DR9
     - The loop's phase margin was taken at the LO-off operating point, while
       with the LO running vb_lo sits at 0.18 to 0.33 V and the OTA output
       device nears triode at ff_hot.
     - medium
     - cmfb adds the loop gain at the two frozen LO states and prints the
       worst of the three margins.
     - cmfb (phase_margin_deg, cm_settle_pct) at every corner.
   * - DR10
     - The merged drain and source node has a loaded Q near 0.5, so a gain
       peak within 2% of 5.5 GHz is a 0.002 dB feature that solver scatter
       decides.
     - low
     - The coils are checked by the zero crossing of the imaginary part of
       the node admittance in an AC run (within 5% of 5.5 GHz, L at least
       7 nH), and gain against RF frequency is recorded with its 1 dB
       bandwidth.
     - `make tank`, recorded in runs/tank.csv.
   * - DR11
     - A quad driven by an ideal current sees no transconductor gds, drain
       coil or node capacitance, so the model's gain would read 1 to 1.6 dB
       high and its IIP3 about 0 dBm where the circuit sits near -4 to
       -6 dBm.
     - high
     - The commutation factor and its compression come from a test current at
       d_p and d_n of the core with the coils and transconductor in place, at
       three amplitudes. gds is a parameter, gain uses gate over pin, IIP3
       gate over source, and the yield's sigmas come from several seeds.
     - model (iip3_dbm, cg_error_db, offset_yield_pct) at every corner, with
       the gm_replica_width fault aimed at iip3, and `make two-tone`
       (runs/two_tone.csv) against the model's IIP3 at tt. The model's IIP3
       read about 7 dB above that run until the quad side's test became
       two-tone (DR15), and it now agrees within 0.3 dB at the three corners.
   * - DR12
     - A literal mirror of the quad maps each switch onto a device that
       lo_quad.sp does not have, and the single 0.58 pF shunt puts its bottom
       plate (about 5 fF) on if_n alone.
     - medium
     - The LO pair crosses the axis through a balanced crossover, the
       transconductor and quad are matched by their centroids, and the shunt
       is two 0.29 pF cmim in antiparallel in if_load.sp and in the layout.
     - lvs of signoff/mixer_core.toml, and the twin capacitances in
       runs/layout.csv from `make layout-report`.
   * - DR13
     - The extracted core, the new benches, four faults and the drawn checks
       add about 125 thread-minutes, and the two configurations run one after
       the other would take 33 to 37 minutes.
     - medium
     - .ci/run builds first and runs the two configurations side by side.
       cal_offset runs both signs in one session and faults aim at short
       benches.
     - The clean-clone CI time, recorded at the end of each piece of work.
       With the drawn core it was 2,020 s on 8 cores. At reltol 1e-3 (design
       notes 3.3) and with the model bench, the logic bench and flow and four
       faults, the clean-clone run of commit fbb2bbc took 1,537 s, with
       987 s for the spec check and 537 s for the faults of loifmixer.toml.
   * - DR14
     - mixer_core.toml lists mixer_core alone, so the core bench would stop on
       four unknown subcircuits.
     - medium
     - The core deck includes strongarm, trim_dac, bias_gen and cm_loop
       itself.
     - core in signoff/mixer_core.toml at every corner.

4. Third order, search model, layout and headroom
=================================================

The drawn core, the model and the two-tone record were read and rerun at
typical, and runs at the crossings with mismatch were read. Five more faults
were shown, and the plan was fixed for each. The table gives the run that
covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - With two tones of -25 dBm at 5.52 and 5.54 GHz the quad's mean current
       follows their 20 MHz beat, the IF common mode moves 11.2 mV and
       cm_loop moves vb_lo 11.8 mV, which modulates the gain onto the IM3
       frequencies. The two-tone IIP3 at tt was -6.1 dBm against the model's
       +0.7 dBm, whose quad test had a constant envelope.
     - high
     - A 4 pF cmim on vb_lo keeps the loop gain under one at the beat, and
       every bench reads its figures after a 100 ns start-up wait. The model
       takes the quad side's third order from a two-tone test current at the
       drains with the LO, coils, load and loop in place, at every corner.
     - `make two-tone CORNER=tt`, `ss_cold` and `ff_hot` (runs/two_tone_tt.csv,
       runs/two_tone_ss_cold.csv, runs/two_tone_ff_hot.csv), each with a
       verdict row holding the model within 1 dB of the two-tone figure, and
       `make two-tone-held CORNER=tt` (runs/two_tone_held_tt.csv). The
       agreement is a record, not a sign-off row, because the two-tone run
       is too long for CI. cmfb (phase_margin_deg, cm_settle_pct at 100 ns)
       at every corner.
   * - DR16
     - The model's search turned the half cell on before the bit trials,
       while the logic turns it on with done, so the yield row was computed
       for a search that the logic does not run.
     - medium
     - sar_search follows the logic's sequence.
     - tests/test_sar_model.py, which gives the RTL in Verilator and the model
       the same offsets (0.3, 5.3, 5.7, 12.4, 30.2 and 40 LSB of both signs)
       and compares sign, half and magnitude, and `make offset-yield`
       (runs/offset_yield.csv).
   * - DR17
     - The quad rows had no end dummies, so the outer fingers saw open
       diffusion, and the sign-off DRC does not check antennas.
     - medium
     - A tied-off dummy finger at each end of both quad rows, and the kit's
       antenna deck run by `make layout-report`, which found 96 violations on
       the transconductor gates, mended by TopMetal1 jumpers.
     - lvs and drc of signoff/mixer_core.toml, and the antenna result in
       runs/layout.csv (no violation).
   * - DR18
     - The datasheet's records kept the first mismatch sample, so a worse
       second sample was printed better than the sign-off judged it.
     - low
     - Each datasheet row takes the worst of the samples and names its corner
       and sample.
     - doc/datasheet.py from runs/datasheet_figures.csv, with
       tests/test_datasheet_records.py.
   * - DR24
     - trim ran one nominal die, and with the two mismatch samples the DAC
       stack margin at full code fell to 43.1 mV at ss, -40 C, 1.08 V with
       bcs passives, against 50 mV. The margin was lost to the IF drop, whose
       reference vcm_ref moves about 17 mV with mismatch.
     - medium
     - The DAC's unit source and cascodes were widened, so the stack needs
       about 26 mV less, and the trim rows run both samples.
     - trim (headroom_mv, rejection_full_code_db with two samples) at every
       corner, and `make crossings` with both samples for every bench
       (runs/crossings.csv).

5. I/Q pair and run time
========================

Section 14 of the plan, the I/Q pair, was reviewed by reading and hand
calculation on the project's gm/ID and delay tables, and the landing of the
model's third order by a clean-clone run of .ci/run. Section 14 and the run
time plan were then reviewed again. The LO path of the pair is judged by
lo_path, and the pair by iq and iq_cal, all three in
signoff/loifmixer_iq.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - An inverter biased at its trip point has about 0.04 V of overdrive at
       ss_cold and less than unity gain at 5.48 GHz, so the LO buffer's
       first stages would shrink the LO.
     - high
     - Current-biased differential pairs with mirrored tails. In the kept
       LO path the first stage is the tuned driver itself (design notes
       7.3).
     - lo_path (quad_drive_low and quad_drive_high, both samples) at every
       corner, iq (lo_buffer_startup) at every corner, and lo_path, iq and
       iq_cal at the four crossings (runs/crossings_lo_path.csv,
       runs/crossings_iq_iq_cal.csv), including ss, 85 C, 1.08 V.
   * - DR20
     - A rail-to-rail LO drive raises the quad's mean current beyond what
       the common-mode loop can hold.
     - high
     - The quad drive is held in a window of 0.40 to 0.50 V by the drivers'
       mirrored tails and tuned loads (design notes 7.5).
     - lo_path (quad_drive_low, quad_drive_high) at every corner and the
       crossings, and iq (lo_buffer_startup, quad_current_match against the
       single channel on the same seed, loop_range_pair, vb_lo and quad
       currents printed) at every corner and the crossings.
   * - DR21
     - A drive that follows VDD carries the supply tone through the offset
       into the IF.
     - high
     - The plan's regulated rail passed the tone 8.6 to 14.5 dB down at 1.08 V
       and was dropped. The drive is set by mirrored tails and tuned loads,
       not by VDD (design notes 7.1, 7.3 and 7.4).
     - lo_path prints the tone on the drive amplitude (drive_rejection) at
       every corner, iq holds supply_rejection_i and supply_rejection_q at
       every corner, and `make iq-psr-offset` (runs/iq_psr_offset.csv)
       records both channels with 38 mV planted in channel I at its
       trimmed code.
   * - DR22
     - The buffer's power budget was below C V^2 f of its loads.
     - medium
     - The buffer is budgeted from its tail currents, since the tuned loads
       return the ports' reactive energy, and the chains' C V^2 f of 15 to
       18 mW was the reason to drop them (design notes 7.2 and 7.6).
     - lo_path (buffer_power, printed) at every corner, and iq
       (pair_power_max, at most 32 mW) at tt.
   * - DR23
     - The pair's benches push CI past its aim.
     - medium
     - iq and iq_cal are timed before the configuration is written.
     - One iq and one iq_cal run were timed at tt before the configuration
       was written (design notes 3.13), and the clean-clone run of the
       three configurations is tabled there.
   * - DR25
     - The clean-clone run took 3,461 s on a slower machine, and the pair
       would bring CI near its 120-minute limit.
     - high
     - Every bench's time is tabled from one clean-clone run, the model
       bench runs its block runs side by side, faults aim at short benches,
       and no row, corner, sample or window is cut.
     - The time tables of design notes 3.10 and 3.13 (`make time-table` on
       the clean-clone run) and the clean-clone time in runs/signoff/.
   * - DR26
     - At ff_hot the loop held vb_lo at 0.194 V with its output device
       14 mV inside triode, and the pair's drive of up to 0.50 V lowers vb_lo
       further.
     - high
     - The running loop's output mirror carries 1.2 uA in a device twice as
       wide, and a project row holds its margin at 30 mV or more.
     - cmfb (common_mode_range) at every corner, 55.2 mV worst (ff_hot), and
       `make cmfb-drive` (runs/cmfb_drive.csv), where 0.50 V of drive leaves
       12.9 mV. That miss stands in signoff/pending (design notes 1.11).
       With the pair's own drive, iq holds the margin of both channels'
       loops at 30 mV or more (loop_range_pair) at every corner, and at the
       crossings in runs/crossings_iq_iq_cal.csv.
   * - DR27
     - Inverter chains on a 0.75 V rail cannot drive the quad ports at
       ss_cold.
     - high
     - Inner stages on VDD, the final stage on a 0.95 V rail through a cmim
       divider. That design drew 15 to 18 mW and its rail could not carry
       the LO's start, so tuned current-steering drivers replace chains and
       rail (design notes 7.1 to 7.3).
     - lo_path at every corner and the crossings, and iq
       (lo_buffer_startup) at every corner and the crossings.
   * - DR28
     - Each channel's own bias replica gives an I/Q gain imbalance that
       fails image rejection on 10 to 40% of dies.
     - high
     - One bias generator serves both channels. spice/mixer_channel.sp holds
       the channel without it, and loifmixer.sp is one bias_gen and one
       mixer_channel.
     - iq (image_rejection_min, gain_imbalance printed) with both samples at
       every corner and the crossings, and `make iq-mismatch`
       (runs/iq_mismatch.csv, 20 seeds at tt).
   * - DR29
     - The phase budget left out the buffer chains' delay mismatch.
     - medium
     - The chains are gone. The quadrature error is the polyphase's and the
       drivers' mismatch, and the 24 um driver pairs are sized for it.
     - lo_path (quadrature_error, both samples) at every corner and the
       crossings, iq (phase_error_max, both samples) at every corner and the
       crossings, and `make iq-mismatch` (runs/iq_mismatch.csv).
   * - DR30
     - The levers of DR25 save wall time, not CPU time, and slowing the loop
       had moved the settling row from 20 to 100 ns after the LO start.
     - medium
     - The loop runs fast until reset release (design notes 1.15), the
       settling row reads 20 ns after the LO start, every bench but cal
       reads from reset release 20 ns after the LO start, cal_offset takes
       both searches in one transient, and trim keeps one 120 ns transient a
       code (design notes 3.9).
     - cmfb (common_mode_settling at 20 ns, phase margin in both states of
       the loop) at every corner, `make two-tone` at the three corners, and
       the time tables of design notes 3.10 and 3.13, the latter with the
       pair's benches, whose runs must sum to 400 thread-minutes or less.
