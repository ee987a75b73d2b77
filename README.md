# loifmixer

loifmixer is a double-balanced 5.5 GHz down-conversion mixer on IHP SG13G2
(sg13_lv MOS, 1.2 V) that nulls its own IF DC offset at start-up. The
Gilbert cell is split in two at DC by capacitively coupled LC-tank stacking:
the transconductor drains reach VDD through tank coils and the quad sources
reach ground through a second pair, so each stage sees the whole supply. A
StrongARM comparator and a successive-approximation search set a 6-bit
sign-magnitude pMOS current DAC that injects into the IF nodes. It serves a
5 GHz WLAN receiver that shares its supply with packet-processing logic.

## 1. Block diagram

```
          VDD ──┬──────────────┬─────────── if_load (rppd, cmim shunt)
                │              │               │if_p     │if_n ──► IF pins, comparator, DAC, cm_loop
           coil ┆         coil ┆          ┌────┴─────────┴────┐
                │              │ lo_p/n ─►│ lo_quad (4 nMOS)  │◄── vb_lo ◄── cm_loop(if_p, if_n, vcm_ref)
 rf_p/n ──► gm_stage ── d_p/n ─┤├── s_p/n►│                   │
  (vb_gm)   (2 CS nMOS)   coupler cmim    └────┬─────────┬────┘
                                               ┆ coil    ┆ coil
                                              GND       GND
 iref ──► bias_gen ──► vb_gm, vcm_ref, vbn, vbp, vbc
 clk ──► strongarm(if_p, if_n, stop = done) ──► comp ──► offset_sar ──► sign, half, mag[4:0] ──► trim_dac ──► if_p/if_n
```

The drawn core (mixer_core) holds the transconductor, the couplers, the
quad and the load. The four coils are lumped models of off-core parts.

The quadrature I/Q pair, loifmixer_iq (spice/loifmixer_iq.sp), puts two
channels, I and Q, on shared RF pins, one bias generator and one LO path.
Each channel (spice/mixer_channel.sp) holds the single channel's blocks
without the bias generator and trims its own offset. The LO enters a
two-stage RC polyphase, and one current-steering nMOS pair for each
channel, its tail mirrored from the LO path's own reference, drives the two
quad LO ports through a tuned load (an off-core 6 nH coil of Q 10 from each
drain to VDD, 1.4 pF into the port, 1 kohm of rppd from the port to
ground). For RF above the LO, ifq leads ifi by 90 degrees.

```
 lo_p/n ──► lo_polyphase ──► ph0, ph90, ph180, ph270
 (100 ohm)  (rppd, cmim,        │ 0.6 pF couplers
             2 stages)          ▼
 irefl ──► lo_buffer: I pair (ph0 against ph180) ──► coils to VDD ──► 1.4 pF ──► li_p, li_n
                      Q pair (ph90 against ph270) ──► coils to VDD ──► 1.4 pF ──► lq_p, lq_n
 rf_p/n ──┬──► mixer_channel I (lo_p/n = li_p/n) ──► ifi_p, ifi_n    stopi, signi, halfi, mi0..mi4
          └──► mixer_channel Q (lo_p/n = lq_p/n) ──► ifq_p, ifq_n    stopq, signq, halfq, mq0..mq4
 iref ──► bias_gen ──► vb_gm, vcm_ref, vbn, vbp, vbc of both channels
 clk, rst_n ──► both offset searches (one clock, one reset)
```

## 2. Results

The tables below come from the sign-off of the three configurations in a
clean clone, on the commit named above them. In every bench of
`signoff/loifmixer.toml` the core (mixer_core) is its extracted layout
(capacitance only) and the other blocks are schematic transistors with
estimated wire loads, so the gain, supply rejection, power and noise rows
are on the extracted core, and the calibration, trim and loop rows on the
extracted core with schematic neighbours. `signoff/mixer_core.toml` holds
the drawn core alone: DRC with the kit's KLayout deck, LVS with netgen, the
Magic extraction, area and the core bench at every corner.
`signoff/loifmixer_iq.toml` holds the I/Q pair: its bench iq runs the pair
at code zero as the main bench runs the single channel, iq_cal runs both
offset searches on one clock, and lo_path drives the LO ports of two
extracted cores from the schematic polyphase and buffer. Both channels'
cores are extracted in every one of them. signoff prints "on the
schematic" beside rows whose bench also holds schematic blocks. The model
rows (iip3, model_agreement, offset_yield) come from the Python model,
fitted at each corner to block runs on the extracted core, and the logic
rows from the offset search's own RTL bench and its routed netlist.
All three configurations ended SIGNOFF PASS. The clean-clone run of
`.ci/run` that made these tables took 2,833 s on 8 cores, 2,742 s of it for
the three configurations side by side, inside the 60-minute budget and
past the specification's 30-minute aim (design notes 3.13). Every bench
reads its figures from reset release, 20 ns after the LO start, except cal,
which starts from power-up and holds reset 100 ns (listed in
`signoff/pending`). The model's IIP3 agrees within 0.3 dB with the two-tone
runs of the extracted core at the three corners (-4.74, -6.02 and
-3.56 dBm at tt, ss_cold and ff_hot, runs/two_tone_tt.csv and its twins),
and the aim of -3 dBm at every corner is missed and listed in
`signoff/pending`. The datasheet, doc/datasheet.rst, is generated from
these tables and the records under runs/.

Six planted faults, each a patch in tests/faults/ that signoff applies to a
copy, were caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| cm_loop_mirror_width | the vb_lo pull-up of the cm_loop OTA typed ten times too wide | common_mode_loop_stability |
| gm_replica_width | the transconductor replica in bias_gen typed ten times too wide | iip3 (model) |
| sar_keep_polarity | the search keeps a bit on the wrong comparator polarity | logic_bench |
| quad_gate_crossed | a quad gate wired to the other LO phase in the layout | lvs of mixer_core.toml |
| lo_driver_phase | the Q driver's ph90 coupler tied to ph180 in lo_buffer | quadrature_error (lo_path, 25.5 to 29.5 degrees) |
| iq_q_lo_crossed | channel Q's LO pair crossed in the pair's top level | phase_error_max (iq, 179.3 to 179.7 degrees) |

<!-- results begin: written by doc/results.py -->
Tables of the sign-off at commit 2dcc194c01ec (.ci/run on a clean clone with an empty HOME), copied from runs/signoff/NAME/table.md.

`signoff run signoff/loifmixer.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at typical, extracted core | at least 10 | 14.978 | dB | tt sample 2 | 14.978 | 15.274 | met on the schematic |
| Conversion gain at every corner, extracted core | at least 6 | 13.721 | dB | ff_hot sample 2 | 13.721 | 16.56 | met on the schematic |
| Differential IF at 30 MHz below the VDD tone | at least 30 | 51.095 | dB | ss_cold sample 2 | 51.095 | 67.445 | met on the schematic |
| Supply power after calibration | at most 9 | 5.5386 | mW | tt sample 1 | 5.3088 | 5.5386 | met on the schematic |
| Clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Magnitude of the IF offset after trim | at most 10 | 2.5578 | mV | tt sample 2 | 0.3762 | 2.5578 | met on the schematic |
| IF offset before trim (printed) | no limit | 0.55607 | mV | tt sample 1 | 0.52373 | 2.1614 | measured on the schematic (stretch) |
| Smaller of the two IF offset spans of the DAC | at least 40 | 56.081 | mV | ff_hot | 56.081 | 64.372 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 53.893 | deg | ss_cold | 53.893 | 62.648 | met on the schematic |
| IIP3 from block coefficients | at least -8 | -6.2998 | dBm | ss_cold | -6.2998 | -3.5495 | met on the schematic |
| Model conversion gain against the extracted core | at most 1 | 0.46206 | dB | ss_cold | 0.25238 | 0.46206 | met on the schematic |
| Residual within 10 mV over 1000 model draws | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic (stretch) |
| Double-sideband noise figure, estimate from frozen LO states | at most 12 | 6.2443 | dB | tt | 6.2443 | 6.2443 | met on the schematic (stretch) |
| Self-checking bench failures | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst slack at the slow corner with 5% derate | at least 0 | 0.379 | ns | tt | 0.379 | 0.379 | met |
| Worst slack at the fast corner with 5% derate | at least 0 | 0.132 | ns | tt | 0.132 | 0.132 | met |
| Supply rejection at trim codes +31 and -31 | at least 30 | 39.48 | dB | ss_cold sample 2 | 39.48 | 46.009 | met on the schematic |
| DAC stack margin at full code over its compliance | at least 50 | 81.183 | mV | ff_hot sample 1 | 81.183 | 145.31 | met on the schematic |
| IF common-mode error 20 ns after LO start, share of the excursion | at most 3 | 1.6354 | % | ss_cold | 0.58417 | 1.6354 | met on the schematic |
| Loop output distance from triode with the LO running | at least 30 | 55.165 | mV | ff_hot | 55.165 | 249.62 | met on the schematic |
| Clock cycles to done with +38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Clock cycles to done with -38 mV planted | at most 8 | 6 | cycles | tt | 6 | 6 | met on the schematic |
| Residual IF offset after trim with +38 mV planted | at most 10 | 1.2816 | mV | ff_hot | 0.57771 | 1.2816 | met on the schematic |
| Residual IF offset after trim with -38 mV planted | at most 10 | 1.1987 | mV | ff_hot | 0.56107 | 1.1987 | met on the schematic |
| IF offset before trim with +38 mV planted (printed) | no limit | 40.111 | mV | tt | 37.184 | 41.486 | measured on the schematic (stretch) |
| IF offset before trim with -38 mV planted (printed) | no limit | -41.471 | mV | tt | -45.082 | -37.864 | measured on the schematic (stretch) |

`signoff run signoff/mixer_core.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain with the extracted core, neighbours as schematics, code zero | at least 6 | 13.752 | dB | ff_hot | 13.752 | 16.287 | met |

Figures of the drawn checks: mixer_core.area_um2 = 27120, mixer_core.wiring_fF = 356.811.

`signoff run signoff/loifmixer_iq.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of channel I at typical | at least 10 | 14.946 | dB | tt sample 2 | 14.946 | 15.253 | met on the schematic |
| Conversion gain of channel I at every corner | at least 6 | 13.663 | dB | ff_hot sample 2 | 13.663 | 16.541 | met on the schematic |
| Conversion gain of channel Q at typical | at least 10 | 14.933 | dB | tt sample 2 | 14.933 | 15.239 | met on the schematic |
| Conversion gain of channel Q at every corner | at least 6 | 13.644 | dB | ff_hot sample 2 | 13.644 | 16.509 | met on the schematic |
| Channel I IF at 30 MHz below the VDD tone | at least 30 | 46.555 | dB | ss_cold sample 1 | 46.555 | 59.665 | met on the schematic |
| Channel Q IF at 30 MHz below the VDD tone | at least 30 | 52.223 | dB | ss_cold sample 2 | 52.223 | 60.406 | met on the schematic |
| Smallest LO fundamental of the four quad ports, buffer start-up | at least 380 | 417.23 | mV | ff_hot sample 2 | 417.23 | 456.04 | met on the schematic |
| Image rejection from gain and phase imbalance (printed) | no limit | 47.653 | dB | tt sample 1 | 43.755 | 49.795 | measured on the schematic (stretch) |
| I/Q phase error at the IF (printed) | no limit | 0.46577 | deg | tt sample 1 | 0.3494 | 0.71366 | measured on the schematic (stretch) |
| I/Q gain imbalance (printed) | no limit | 0.013947 | dB | tt sample 1 | 0.013139 | 0.031695 | measured on the schematic (stretch) |
| Supply power of the pair with its LO buffer (printed) | no limit | 14.743 | mW | tt sample 1 | 14.338 | 14.743 | measured on the schematic (stretch) |
| Channel I clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Channel I IF offset after trim | at most 10 | 2.5379 | mV | tt sample 2 | 0.070121 | 2.5379 | met on the schematic |
| Channel Q clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Channel Q IF offset after trim | at most 10 | 1.0731 | mV | ss_cold sample 2 | 0.89668 | 1.0731 | met on the schematic |
| Smallest LO fundamental of the four quad ports | at least 400 | 422.02 | mV | ff_hot sample 2 | 422.02 | 462.33 | met on the schematic |
| Largest LO fundamental of the four quad ports | at most 500 | 465 | mV | ss_cold sample 1 | 422.98 | 465 | met on the schematic |
| Quadrature error of the four quad port phases | at most 2 | 0.49132 | deg | tt sample 2 | 0.239 | 0.49132 | met on the schematic |
| VDD tone at 30 MHz over its tone on the quad drive amplitude (printed) | no limit | 21.838 | dB | tt sample 1 | 19.312 | 23.822 | measured on the schematic (stretch) |
| LO start to every quad drive within 2 % (printed) | no limit | 2.4949 | ns | tt sample 1 | 0.68716 | 8.2516 | measured on the schematic (stretch) |
| LO path supply power from VDD (printed) | no limit | 3.9875 | mW | tt sample 1 | 3.2925 | 4.4933 | measured on the schematic (stretch) |
| Image rejection from the I/Q gain and phase at the IF | at least 30 | 43.755 | dB | ss_cold sample 1 | 43.755 | 49.795 | met on the schematic |
| Distance of Q's lead over I at the IF from 90 degrees | at most 3 | 0.71366 | deg | ss_cold sample 1 | 0.3494 | 0.71366 | met on the schematic |
| Larger deviation of either channel's quad current from the single channel's | at most 5 | 1.4503 | % | ss_cold sample 2 | 0.30121 | 1.4503 | met on the schematic |
| Supply power of the pair with its LO path at typical | at most 32 | 14.743 | mW | tt sample 1 | 14.338 | 14.743 | met on the schematic |
| Nearer distance of either loop's output from triode | at least 30 | 57.168 | mV | ff_hot sample 2 | 57.168 | 233 | met on the schematic |
| Quad gate bias of channel I (printed) | no limit | 0.25593 | V | tt sample 1 | 0.19498 | 0.32354 | measured on the schematic (stretch) |
| Quad gate bias of channel Q (printed) | no limit | 0.25543 | V | tt sample 1 | 0.194 | 0.32186 | measured on the schematic (stretch) |
| Quad current of channel I (printed) | no limit | 1.0946 | mA | tt sample 1 | 1.091 | 1.1227 | measured on the schematic (stretch) |
| Quad current of channel Q (printed) | no limit | 1.0905 | mA | tt sample 1 | 1.0866 | 1.1206 | measured on the schematic (stretch) |
| Quad current of the single channel on the same seed (printed) | no limit | 1.0886 | mA | tt sample 1 | 1.0754 | 1.1193 | measured on the schematic (stretch) |

<!-- results end -->

## 3. Drawn core

![mixer_core](doc/img/mixer_core.png)

The core measures 226 um by 120 um (27,120 um2). The two 4.5 pF input
blocks take about a fifth of it and the two 2 pF couplers another tenth.
The signal runs from the RF pins on the left to the IF pins on the right,
with every p net above the axis and its n twin below. The transconductor
pair is interleaved ABBA in one row, and each row of the quad holds the two
switches on one source in ABBA order, so each LO phase and each IF output
has its centroid at the array centre. Every matched row (the
transconductor row and both quad rows) ends in a dummy poly finger at each
end, tied to the Metal1 of its substrate ring. The LO pair enters from the
bottom edge, and each phase crosses the axis to both quad rows in its own
vertical connector, with the same layers and vias on both nets. Each input
block's bottom plate reaches its gate line through a TopMetal1 jumper, which
keeps the plate off the gate until the last metal is etched. The layout is
drawn by `layout/mixer_core.py` from the kit's PCells and is rebuilt by
`make layout`.

The table below gives the records of the drawn core that CI does not make.
Each record under runs/ states the command and commit that wrote it.

| Record | Figure | Value |
|---|---|---|
| runs/layout.csv | largest distance from N+ outside a well to a substrate tie (LU.b, at most 20 um) | 7 um |
| runs/layout.csv | smallest space beside a wide line, Metal1 to Metal5 | 1, 0.5, 0.45, 0.3 and 0.7 um against 0.22 and 0.24 um; no line on TopMetal2 is wide enough to judge |
| runs/layout.csv | largest twin difference of d, s, lo and if in the extracted core (at most 2% or 1 fF) | 0.25 fF (d) |
| runs/layout.csv | violations of the kit's antenna deck (antenna.drc, 31 rules) | none |
| runs/tank.csv | tank resonance with 7 nH coils, extracted core at tt (5.225 to 5.775 GHz) | 5.497 GHz |
| runs/tank.csv | conversion gain at 5.5 GHz and 1 dB band, extracted core at tt | 15.0 dB, 4.68 GHz to beyond 6.5 GHz |

The sign-off DRC leaves antennas out, so `make layout-report` also runs the
kit's antenna deck on one thread and fails when it cannot run or its report
cannot be read. With this layout the core bench on the extracted core
(`signoff sim signoff/mixer_core.toml core --corner tt`) gave 15.02 dB.

## 4. Start-up

The offset search runs once after reset. The table below gives the start-up
timing that the benches apply.

| Requirement | Value |
|---|---|
| rst_n held low after the LO is valid, VDD and iref steady (start-up time) | at least 20 ns |
| rst_n held low after VDD, iref and LO become valid at power-up | at least 100 ns |
| clk (50 MHz) running while rst_n is low | yes, the comparator fires through reset |
| rst_n rising edge away from a falling clk edge | at least 1 ns, because offset_sar has no reset synchroniser |
| Search length after reset release | 6 falling clk edges, done then stops the comparator clock |

rst_n also sets the common-mode loop's state. While reset is low the loop
runs with a 19.3 uA tail and recovers from the LO start within the 20 ns
start-up time. At release its tail falls to 2.3 uA, so that its gain stays
under one at the 20 MHz beat of two RF tones. The power-up hold is longer
because the DAC bias nets start at VDD and are pulled down by their 10 uA
and 20 uA sinks, which takes up to about 100 ns (cal at ss_cold). The cal
bench starts from power-up. The main bench's search, cal_offset and every
other bench start with a steady supply and read their figures from reset
release, 20 ns after the LO start. The code is held until the next reset.

## 5. Commands

Run the main bench (trim search, then the measured run) at the typical
corner:

    make main

Run the tests of the measurement code:

    make test

Both install what they need first: the Python packages of
`requirements.txt`, the co-simulation library and the drawn core's GDS.
`make signoff` runs the three configurations side by side, as CI does through
`.ci/run`. The sweeps below run outside the sign-off and record their
results under runs/, failures included.

| Command | What it runs | Record |
|---|---|---|
| `make layout` | layout/mixer_core.py into build/layout/mixer_core.gds | none |
| `make layout-report` | LU.b and wide-line spacing on the GDS, twin capacitance of the extracted core | runs/layout.csv |
| `make layout-png` | picture of the drawn core | doc/img/mixer_core.png |
| `make tank` | admittance of the tank node by AC, gain from 4.5 to 6.5 GHz, extracted core at tt | runs/tank.csv |
| `make tank SCHEMATIC=1` | the same on the schematic core | runs/tank_schematic.csv |
| `make crossings` | main, cal, trim, cal_offset and cmfb at ss 85 C 1.08 V bcs, ff -40 C 1.32 V wcs, ff 85 C 1.08 V bcs and ss -40 C 1.08 V bcs | runs/crossings.csv |
| `make crossings CROSSING_BENCHES=lo_path` | lo_path of signoff/loifmixer_iq.toml at the same four crossings | runs/crossings_lo_path.csv |
| `signoff sim benches/blocks/blocks.toml BENCH --corner C` | a block bench of the LO path (lo_polyphase, lo_buffer) on schematic cores, at a corner or crossing; the file lies outside signoff/, so CI never runs it | printed |
| `make crossings CROSSING_BENCHES="iq iq_cal"` | the I/Q pair's benches iq and iq_cal at the same four crossings | runs/crossings_iq_iq_cal.csv |
| `make mismatch` | cal at tt and ss_cold over mismatch seeds 1 to 20 | runs/mismatch_cal.csv |
| `make iq-mismatch` | iq at tt over mismatch seeds 1 to 20: phase error, gain imbalance, image rejection and both gains | runs/iq_mismatch.csv |
| `make iq-psr-offset` | 38 mV planted in channel I, both searches, then the pair at the found codes: supply rejection of each channel at tt, ss_cold and ff_hot | runs/iq_psr_offset.csv |
| `make two-tone CORNER=C` | tones at 5.52 and 5.54 GHz at -35, -30 and -25 dBm on the extracted core at corner C, and the model bench at C | runs/two_tone_C.csv |
| `make two-tone-held CORNER=C` | the same tones, each level also run with vb_lo held at the mean of its own run (diagnostic deck benches/two_tone_held.sp) | runs/two_tone_held_C.csv |
| `make datasheet-records` | cal, main and the IF offset at 13 trim codes at tt, both mismatch samples, and the rows cal and main gave | runs/cal_sequence.csv, runs/main_spectrum.csv, runs/trim_codes.csv, runs/datasheet_figures.csv |
| `make cmfb-drive` | cmfb at ff_hot with the LO source raised to 0.53 V a side, about 0.50 V at each quad port (outside CI) | runs/cmfb_drive.csv |
| `make offset-yield` | the model bench at tt, ss_cold and ff_hot, one after the other | runs/offset_yield.csv |
| `make sar-bench` | the offset search's own Verilator bench and Icarus reset test | none |
| `make flow` | the OpenROAD flow of offset_sar and OpenSTA at slow and fast | none |
| `make signoff-record SOURCE=DIR` | copies the sign-off tables of a checkout whose `make signoff` has run | runs/signoff/ |
| `make time-table SOURCE=DIR` | wall time of every bench run and fault rerun of a checkout whose `make signoff` has run, and thread-minutes for each configuration, as reStructuredText tables | printed |
| `make timing` | the event times of the cal_offset deck's one transient, from measure/bench.py | benches/include/timing.inc |
| `make results`, `make datasheet` | README results and doc/datasheet.rst with its plots, from runs/ | README.md, doc/datasheet.rst, doc/img/ |

runs/crossings.csv comes from the design as it stands (extracted core,
split channel, loop fast until reset release, commit 48c4fa1), with
mismatch samples 1 and 2 for every bench. All 20 bench and crossing pairs
pass. The lowest gain is 12.4 dB (ss, 85 C, 1.08 V, bcs), the lowest DAC
headroom 77.6 mV (ss, -40 C, bcs), the worst residual 3.71 mV (cal_offset at
ff, -40 C, 1.32 V), the common-mode error 20 ns after the LO start 0.26 to
1.47%, the loop margin 45.4 to 67.4 degrees with reset held and 68.8 to
78.9 degrees running, and the OTA's output keeps at least 61.2 mV from
triode (ff, 85 C, 1.08 V). runs/crossings_trim.csv and
runs/crossings_cal_offset.csv are earlier subsets on earlier designs.
runs/mismatch_cal.csv is cal over mismatch seeds 1 to 20 at tt and ss_cold
on the same design (commit 48c4fa1, with uncommitted edits to the docs
only): all 40 samples took 6 cycles, with offsets before trim from -2.3 to
4.1 mV and a worst residual of 3.33 mV (tt).

The pair's records run its benches with both channels' cores extracted.
runs/iq_mismatch.csv is iq at tt over seeds 1 to 20 (commit 1bcbdd2): the
image rejection is 41.7 to 49.3 dB, the phase error 0.38 to 0.92 degrees
and the gain imbalance at most 0.089 dB. runs/crossings_iq_iq_cal.csv
(commit d3e2bff, with uncommitted edits to doc/datasheet.py only) passes
all eight bench and crossing pairs: image rejection 44.1 dB or more, phase
error 0.68 degrees or less, the LO drive 399 to 466 mV, the loop margin
75.3 mV or more, and six cycles with at most 2.83 mV of residual in both
channels. runs/iq_psr_offset.csv (commit 379e9bb, with uncommitted edits to
the documents and signoff/pending only) plants 38 mV in channel I, which
then rejects the supply tone by 43.4 dB at tt, 40.2 dB at ss_cold and
46.7 dB at ff_hot.

The crossing corners are added in a configuration written under build/, so
CI never runs them. The tank bench likewise lives in a configuration under
build/. The sweeps keep at most four ngspice runs going at once (`JOBS=N`
sets another number).

## 6. Tools

The project needs `signoff`, the project's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK in `$PDK_ROOT` | every bench |
| Verilator through `ngspice vlnggen` | the offset search in d_cosim |
| KLayout's Python module (`$PYTHON_EXE`) and gdstk | the kit's PCells and the drawn core |
| Magic and netgen, through signoff | extraction and LVS |
| Verilator and Icarus Verilog | sar_bench and its reset test |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD, OpenSTA, Yosys and jq | sar_flow |
| matplotlib | the datasheet's plots |
| Python 3 with numpy, scipy, scikit-rf, klayout, matplotlib and pytest (`requirements.txt`) | measurements and their tests |
| signoff | sign-off of every row of the specification |

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level |
| rtl/ | offset search logic and its d_cosim wrappers for one channel and for the pair |
| tb/ | the offset search's own testbench and reset test |
| flow/ | the OpenROAD flow of the offset search and its timing script |
| model/ | the Python model of gain, third order, offset, supply coupling and noise |
| layout/ | the core's drawing script, its kit-rule measurements and its picture |
| benches/ | ngspice testbenches and the main and tank bench scripts |
| measure/ | waveform, layout and record measurements |
| sweeps/ | crossing and mismatch sweeps |
| runs/ | recorded sweeps, layout results, datasheet curves and the sign-off record (signoff/) |
| sizing/ | gm/ID, fT and inverter delay tables and their generator |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tests of the measurement code, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet and its generator, design review, design notes and the results table generator |
