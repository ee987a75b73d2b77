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
transistors. Each names the bench and corner that made it. No layout has
been drawn yet, so no figure is from an extracted netlist, and the model is
not built, so none is from the model.

RESULTS_TABLE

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

`make signoff` runs the whole sign-off, which CI runs on every landing
through `.ci/run`.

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
| sizing/ | gm/ID, fT and inverter delay tables and their generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review and design notes |
