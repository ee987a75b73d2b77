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

## 2. Results

The table below gives the figures of the signoff benches on schematic
transistors, with the corner and mismatch sample of the worst value. The
rows come from these benches: main (gain, supply rejection, power), cal
(cycles, offsets before and after trim), cal_offset (the same with +38 mV
and -38 mV planted), trim (span, headroom, full-code rejection), cmfb
(phase margin, the worst of LO off and the two frozen LO states, and
settling) and noise (noise figure, an estimate from .noise at frozen LO
states). The cal_offset rows and the frozen LO margins were added after the
run that the table shows. No layout has been drawn yet, so no figure is
from an extracted netlist, and the model, sar_bench and sar_flow benches
are not built, so their rows are not measured.

<!-- results begin: written by doc/results.py -->
Table of `signoff run signoff/loifmixer.toml` at commit cb3f36e, copied from build/signoff/loifmixer/spec/table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at typical, extracted core | at least 10 | 15.468 | dB | tt sample 1 | 15.468 | 15.559 | met on the schematic |
| Conversion gain at every corner, extracted core | at least 6 | 14.215 | dB | ff_hot sample 1 | 14.215 | 16.81 | met on the schematic |
| Differential IF at 30 MHz below the VDD tone | at least 30 | 63.187 | dB | ss_cold sample 1 | 63.187 | 76.152 | met on the schematic |
| Supply power after calibration | at most 9 | 5.5198 | mW | tt sample 2 | 5.4072 | 5.5198 | met on the schematic |
| Clock cycles from reset release to done | at most 8 | 6 | cycles | tt sample 1 | 6 | 6 | met on the schematic |
| Magnitude of the IF offset after trim | at most 10 | 2.6802 | mV | tt sample 1 | 0.83357 | 2.6802 | met on the schematic |
| IF offset before trim (printed) | no limit | 1.7344 | mV | tt sample 1 | 0.85672 | 1.8417 | measured on the schematic (stretch) |
| Smaller of the two IF offset spans of the DAC | at least 40 | 56.082 | mV | ff_hot | 56.082 | 64.374 | met on the schematic |
| Phase margin of the IF common-mode loop | at least 45 | 57.983 | deg | ss_cold | 57.983 | 65.678 | met on the schematic |
| IIP3 from block coefficients | at least -8 |  | dBm |  |  |  | not measured |
| Model conversion gain against the extracted core | at most 1 |  | dB |  |  |  | not measured |
| Residual within 10 mV over 1000 model draws | at least 99 |  | % |  |  |  | not measured (stretch) |
| Double-sideband noise figure, estimate from frozen LO states | at most 12 | 5.8198 | dB | tt | 5.8198 | 5.8198 | met on the schematic (stretch) |
| Self-checking bench failures | at most 0 |  | checks |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  | violations |  |  |  | not measured |
| Worst slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Supply rejection at trim codes +31 and -31 | at least 30 | 40.856 | dB | ss_cold | 40.856 | 44.791 | met on the schematic |
| DAC stack margin at full code over its compliance | at least 50 | 60.563 | mV | ff_hot | 60.563 | 120.17 | met on the schematic |
| IF common-mode error 20 ns after LO start, share of the excursion | at most 3 | 0.56596 | % | ss_cold | 0.045813 | 0.56596 | met on the schematic |
<!-- results end -->

Rows that are not met, and every part of the specification that is not
built yet, are listed with their reasons in `signoff/pending`.

## 3. Start-up

The offset search runs once after reset. The table below gives the start-up
timing that the cal and main benches apply.

| Requirement | Value |
|---|---|
| rst_n held low after VDD, iref and LO are valid | at least 100 ns |
| clk (50 MHz) running while rst_n is low | yes, the comparator fires through reset |
| rst_n rising edge away from a falling clk edge | at least 1 ns, because offset_sar has no reset synchroniser |
| Search length after reset release | 6 falling clk edges, done then stops the comparator clock |

The hold covers the DAC bias nets, which start at VDD and are pulled down
by their 10 uA and 20 uA sinks, and the common-mode loop, which recovers
from the LO start within 20 ns. The code is held until the next reset.

## 4. Commands

Run the main bench (trim search, then the measured run) at the typical
corner:

    make main

Run the tests of the measurement code:

    make test

Two sweeps run outside the sign-off and are recorded under runs/, failures
included, with the command and commit that made them. `make crossings`
runs main, cal, trim, cal_offset and cmfb once at each crossing corner
(ss 85 C 1.08 V bcs, ff -40 C 1.32 V wcs, ff 85 C 1.08 V bcs, ss -40 C
1.08 V bcs) and writes runs/crossings.csv. Its corners are added in a
configuration written under build/, so CI never runs them. `make mismatch`
runs cal at tt and ss_cold over mismatch seeds 1 to 20 and writes
runs/mismatch_cal.csv. Both keep at most four ngspice runs going at once
(`JOBS=N` sets another number).

`make signoff` runs the whole sign-off, which CI runs on every landing
through `.ci/run`.

The drawn core has records of its own under `runs/`, which CI does not
make. Each starts with the command and commit that wrote it, and the table
below lists them.

| Command | Record |
|---|---|
| `make layout-report` | `runs/layout.csv`, LU.b and wide-line spacing measured on the GDS, and the twin wiring capacitance of the extracted core |
| `make layout-png` | `doc/img/mixer_core.png`, the drawn core with a scale bar |
| `make tank` | `runs/tank.csv`, the tank resonance and the gain from 4.5 to 6.5 GHz on the extracted core at tt |
| `make tank SCHEMATIC=1` | `runs/tank_schematic.csv`, the same on the schematic core |

A twin pair (d, s, lo, if and the gate nets of the pair and the quad) passes
when its two nets differ by no more than 2% of the smaller or 1 fF, whichever
is larger. The tank resonance is where the imaginary part of the admittance
of the merged drain and source node rises through zero. Each side's drain
and source are driven together through 1 uF, so the coupler carries no AC
current, and it must lie within 5% of 5.50 GHz.

## 5. Tools

The project needs `signoff`, the project's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK in `$PDK_ROOT` | every bench |
| Verilator through `ngspice vlnggen` | the offset search in d_cosim |
| Python 3 with numpy, scipy, scikit-rf and pytest (`requirements.txt`) | measurements and their tests |
| signoff | sign-off of every row of the specification |

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level |
| rtl/ | offset search logic and its d_cosim wrapper |
| benches/ | ngspice testbenches and the main bench script |
| measure/ | waveform measurements |
| sweeps/ | crossing and mismatch sweeps |
| runs/ | recorded sweep results |
| sizing/ | gm/ID, fT and inverter delay tables and their generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review and design notes |
