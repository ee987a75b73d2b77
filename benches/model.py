#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  block runs, model fit and agreement run
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import main as main_bench  # noqa: E402
from measure.bench import F_IF, F_RF, WINDOW, GAIN_VECTORS, check_stop, emit, gain_db  # noqa: E402
from measure.noise import check_frozen, dsb_noise_figure_db  # noqa: E402
from measure.spectrum import amplitude, mean  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from model import loifmixer_model as model  # noqa: E402

F_TONE = 30e6
IF_DROP = 0.44
TEST_AMPLITUDES = (0.1e-3, 0.3e-3, 0.5e-3)
TEST_WINDOWS = ((20e-9, 70e-9), (75e-9, 125e-9), (130e-9, 180e-9))
COMPARATORS = 8
DACS = 4
COPIES = 4
BISECTION_STEPS = 12
BRACKET_MV = 20.0
DRAWS = 1000

# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------
# Leaf cells come from $SIGNOFF_NETLIST, so the core deck's own block
# includes are dropped.
LEAF_INCLUDES = re.compile(r"\s*\.include\s+spice/(strongarm|trim_dac|bias_gen|cm_loop)\.sp",
                           re.IGNORECASE)

CIRCUIT = """
.include spice/tank_coil.sp
.include spice/loifmixer.sp

Xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref clk stop comp
+ sign half m0 m1 m2 m3 m4 loifmixer
Xload_p if_p 0 cap_cmim w=11.5u l=11.5u
Xload_n if_n 0 cap_cmim w=11.5u l=11.5u

Iref  vdd iref DC 50u
Vclk  clk  0 0
Vstop stop 0 {vdd}
Vsign sign 0 0
Vhalf half 0 0
Vm4   m4   0 0
Vm3   m3   0 0
Vm2   m2   0 0
Vm1   m1   0 0
Vm0   m0   0 0
Rrf_p rf_src_p rf_p 50
Rrf_n rf_src_n rf_n 50
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50
"""

# frozen LO states as in the noise bench, with the core's flat gate nets
FROZEN = CIRCUIT + """
.param freeze=1 ac_rf=0 ac_if=0 ac_vdd=0 ac_test=0
Vdd      vdd 0 DC {vdd} AC {ac_vdd}
Vrf_p    rf_src_p 0 DC 0 AC {ac_rf}
Erf_n    rf_src_n 0 rf_src_p 0 -1
Vlo_p    lo_src_p 0 0
Vlo_n    lo_src_n 0 0
Iif_p    0 if_p DC 0 AC {ac_if}
Iif_n    if_n 0 DC 0 AC {ac_if}
Itest_p  0 xdut.d_p DC 0 AC {ac_test}
Itest_n  xdut.d_n 0 DC 0 AC {ac_test}
Ifreeze_p 0 xdut.xcore.xq_g_p DC {125u * freeze}
Ifreeze_n xdut.xcore.xq_g_n 0 DC {125u * freeze}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* state a: pin to gate, noise
alterparam ac_rf=1
reset
op
let gate_split = v(xdut.xcore.xq_g_p) - v(xdut.xcore.xq_g_n)
wrdata model_split_a.dat gate_split
ac lin 1 5.50G 5.50G
let gate = v(xdut.xcore.xgm_g_p) - v(xdut.xcore.xgm_g_n)
let pin = v(rf_p) - v(rf_n)
let gate_over_pin = mag(gate / pin)
let gate_over_source = mag(gate / (2 * v(rf_src_p)))
let pin_over_source = mag(pin / (2 * v(rf_src_p)))
let drain_over_pin = mag((v(xdut.d_p) - v(xdut.d_n)) / pin)
wrdata model_gate.dat gate_over_pin gate_over_source pin_over_source drain_over_pin
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata model_noise_rf_a.dat inoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata model_noise_if_a.dat onoise_spectrum

* drain node impedance, differential current 2 A
alterparam ac_rf=0
alterparam ac_test=1
reset
ac lin 1 5.50G 5.50G
let z_drain = mag(v(xdut.d_p) - v(xdut.d_n)) / 2
wrdata model_drain.dat z_drain

* IF load and pole, differential current 2 A
alterparam ac_test=0
alterparam ac_if=1
reset
ac dec 5 1MEG 1G
let z_if = mag(v(if_p) - v(if_n)) / 2
wrdata model_load.dat z_if

* supply coupling of the core at code zero
alterparam ac_if=0
alterparam ac_vdd=1
reset
ac lin 1 30MEG 30MEG
let coupling = mag(v(if_p) - v(if_n))
wrdata model_supply_core.dat coupling

* state b: noise
alterparam ac_vdd=0
alterparam ac_rf=1
alterparam freeze=-1
reset
op
let gate_split = v(xdut.xcore.xq_g_p) - v(xdut.xcore.xq_g_n)
wrdata model_split_b.dat gate_split
noise v(if_p, if_n) Vrf_p lin 1 5.50G 5.50G
wrdata model_noise_rf_b.dat inoise_spectrum
noise v(if_p, if_n) Vrf_p lin 1 20MEG 20MEG
wrdata model_noise_if_b.dat onoise_spectrum
.endc
"""

# transconductor gates forced about vb_gm, drain current read in the coils
SWEEP = CIRCUIT + """
Vdd   vdd 0 {vdd}
Vrf_p rf_src_p 0 0
Vrf_n rf_src_n 0 0
Vlo_p lo_src_p 0 0
Vlo_n lo_src_n 0 0
Vid   vid 0 0
Egate_p xdut.xcore.xgm_g_p xdut.vb_gm vid 0 0.5
Egate_n xdut.xcore.xgm_g_n xdut.vb_gm vid 0 -0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vid -0.15 0.15 0.01
let delta_id = l.xdut.xcoil_dp.l1#branch - l.xdut.xcoil_dn.l1#branch
wrdata model_gm.dat delta_id
.endc
"""

# test current at the drains with the LO running, amplitude stepped
TEST = CIRCUIT + """
.param f_rf=5.50G f_lo=5.48G lo_half=0.4472
Vdd   vdd 0 {vdd}
Vrf_p rf_src_p 0 0
Vrf_n rf_src_n 0 0
Vlo_p lo_src_p 0 SIN(0 {lo_half}  {f_lo})
Vlo_n lo_src_n 0 SIN(0 {-lo_half} {f_lo})
Btest_p 0 xdut.d_p I = pwl(time, 0, {a1}, 72n, {a1}, 73n, {a2}, 127n, {a2}, 128n, {a3}, 200n, {a3}) * sin(2 * pi * {f_rf} * time)
Btest_n xdut.d_n 0 I = pwl(time, 0, {a1}, 72n, {a1}, 73n, {a2}, 127n, {a2}, 128n, {a3}, 200n, {a3}) * sin(2 * pi * {f_rf} * time)

.save v(if_p) v(if_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p 180n 0 10p
wrdata model_test.dat v(if_p) v(if_n)
.endc
"""

# ------------------------------------------------------------------
# Deck writers
# ------------------------------------------------------------------
def inline(text):
    """Deck lines with project includes inlined."""
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            lines.extend(main_bench.expand(ROOT / found.group(1).strip('"')))
        else:
            lines.append(line)
    return lines


def dac_deck():
    """Bias generator and separate DAC instances with their outputs held at the IF level."""
    lines = [".param code_sign=0 code_half=0 code_mag=0 ac_vdd=0",
             "Vdd vdd 0 DC {vdd} AC {ac_vdd}",
             "Iref vdd iref DC 50u",
             "Xbias vdd 0 iref vb_gm vcm_ref vbn vbp vbc bias_gen",
             "Vsign sign 0 {vdd * code_sign}",
             "Vhalf half 0 {vdd * code_half}"]
    lines += [f"Vm{k} m{k} 0 {{vdd * floor(code_mag / {2 ** k}) - vdd * 2 * floor(code_mag / {2 ** (k + 1)})}}"
              for k in range(5)]
    for k in range(DACS):
        lines += [f"Xdac{k} vdd 0 out_p{k} out_n{k} sign half m0 m1 m2 m3 m4 vbp vbc trim_dac",
                  f"Vout_p{k} out_p{k} vdd DC {-IF_DROP}",
                  f"Vout_n{k} out_n{k} vdd DC {-IF_DROP}"]
    vectors = " ".join(f"i(vout_p{k}) i(vout_n{k})" for k in range(DACS))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, (sign, half, mag) in enumerate(DAC_CODES):
        lines += [f"alterparam code_sign={sign}", f"alterparam code_half={half}",
                  f"alterparam code_mag={mag}", "reset", "op", f"wrdata model_dac_{index}.dat {vectors}"]
    ac_vectors = " ".join(f"mag(i(vout_p{k}) - i(vout_n{k}))" for k in range(DACS))
    for sign in (0, 1):
        lines += [f"alterparam code_sign={sign}", "alterparam code_half=1", "alterparam code_mag=31",
                  "alterparam ac_vdd=1", "reset", "ac lin 1 30MEG 30MEG"]
        lines += [f"let coupling{k} = mag(i(vout_p{k}) - i(vout_n{k}))" for k in range(DACS)]
        lines += [f"wrdata model_dac_supply_{sign}.dat "
                  + " ".join(f"coupling{k}" for k in range(DACS))]
    return lines + [".endc"]


# sign, half, magnitude; sign high injects into if_n
DAC_CODES = ((0, 0, 0), (0, 1, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1), (0, 1, 2), (0, 1, 4),
             (0, 1, 8), (0, 1, 16), (0, 1, 31), (1, 1, 31))


def comparator_deck(offsets_mv):
    """Separate comparator instances, each with its own input difference."""
    lines = ["Vdd vdd 0 {vdd}",
             "Vclk clk_src 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)",
             "Rclk clk_src clk 50",
             "Vstop stop 0 0",
             f"Vcm cm 0 {{vdd - {IF_DROP}}}"]
    for k, offset in enumerate(offsets_mv):
        lines += [f"Xcomp{k} vdd 0 in_p{k} in_n{k} clk stop comp{k} strongarm",
                  f"Vin_p{k} in_p{k} cm DC {offset / 2e3:.9g}",
                  f"Vin_n{k} in_n{k} cm DC {-offset / 2e3:.9g}"]
    saved = " ".join(f"v(comp{k})" for k in range(len(offsets_mv)))
    return lines + [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
                    "option numdgt=9", "tran 20p 48n 0 20p", f"wrdata model_comp.dat {saved}",
                    ".endc"]


def copies_deck():
    """Whole circuits at code zero, LO and RF terminated, for the IF offset spread."""
    lines = inline(".include spice/tank_coil.sp\n.include spice/loifmixer.sp")
    lines += ["Vdd vdd 0 {vdd}", "Vclk clk 0 0", "Vstop stop 0 {vdd}", "Vzero zero 0 0"]
    saved = []
    for k in range(COPIES):
        lines += [f"Xcopy{k} vdd 0 zero zero zero zero if_p{k} if_n{k} iref{k} clk stop comp{k}"
                  f" zero zero zero zero zero zero zero loifmixer",
                  f"Iref{k} vdd iref{k} DC 50u"]
        saved += [f"v(if_p{k})", f"v(if_n{k})"]
    return lines + [f".save {' '.join(saved)}", ".control", "set wr_singlescale", "set wr_vecnames",
                    "option numdgt=9", "tran 0.1n 40n", f"wrdata model_copies.dat {' '.join(saved)}",
                    ".endc"]


MISMATCH_LIBS = re.compile(r"^(\.lib\s+\S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                           re.IGNORECASE)


def simulate_mismatch(work, name, lines):
    """Run a deck with the corner's mismatch libraries, at the run's seed.

    The model rows run without samples, so the header that signoff writes has
    no mismatch. The spread decks switch it on themselves, because their
    separate instances are what gives the sigmas.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    switched = [MISMATCH_LIBS.sub(lambda found: found.group(1) + "_mismatch", line) for line in header]
    if sum(line.endswith("_mismatch") for line in switched) < 5:
        raise MeasureError("header has no corner libraries to switch to mismatch")
    path = work / "header_mismatch.spice"
    path.write_text("\n".join(switched) + "\n")

    plain = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        main_bench.simulate(work, name, f"loifmixer model bench, {name}", lines)
    finally:
        os.environ["SIGNOFF_HEADER"] = plain


# ------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------
def first(path, name):
    return float(read_table(path, required=(name,))[name][0])


def frozen_figures(work):
    figures = {}
    for state, sign in (("a", 1), ("b", -1)):
        check_frozen(first(work / f"model_split_{state}.dat", "gate_split"), sign)
    gate = read_table(work / "model_gate.dat",
                      required=("gate_over_pin", "gate_over_source", "pin_over_source"))
    for name in ("gate_over_pin", "gate_over_source", "pin_over_source", "drain_over_pin"):
        figures[name] = float(gate[name][0])

    # drain current at RF per gate volt, from the drain node's own impedance
    z_drain = first(work / "model_drain.dat", "z_drain")
    figures["gm_rf"] = figures["drain_over_pin"] / z_drain / figures["gate_over_pin"]

    load = read_table(work / "model_load.dat", required=("frequency", "z_if"))
    figures["r_if"], figures["if_pole"] = fit_pole(load["frequency"], load["z_if"])
    figures["z_if_tone"] = float(np.interp(F_TONE, load["frequency"], load["z_if"]))
    figures["coupling_core"] = first(work / "model_supply_core.dat", "coupling")

    rf, if_band = [], []
    for state in ("a", "b"):
        rf.append(first(work / f"model_noise_rf_{state}.dat", "inoise_spectrum"))
        if_band.append(first(work / f"model_noise_if_{state}.dat", "onoise_spectrum"))
    figures["noise_rf"], figures["noise_if"] = rf, if_band
    return figures


def fit_pole(frequency, impedance):
    """R and pole of |Z| = R / sqrt(1 + (f/fp)^2), fitted as 1/|Z|^2 linear in f^2."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if frequency.size < 3 or np.any(impedance <= 0):
        raise MeasureError("IF load run gave too few points or a zero impedance")
    slope, intercept = np.polyfit(frequency**2, 1 / impedance**2, 1)
    if intercept <= 0 or slope <= 0:
        raise MeasureError("IF load shows no single pole")
    return float(1 / np.sqrt(intercept)), float(np.sqrt(intercept / slope))


def sweep_figures(work):
    table = read_table(work / "model_gm.dat", required=("v-sweep", "delta_id"))
    if table["v-sweep"].size != 31:
        raise MeasureError("transconductor sweep is not 31 points")
    return model.odd_fit(table["v-sweep"], table["delta_id"])


def drain_test_figures(work, z_if):
    """Drain current to IF transfer at each amplitude, over the differential load."""
    path = work / "model_test.dat"
    table = read_table(path, required=("time", "v(if_p)", "v(if_n)"))
    check_stop(table, path, TEST_WINDOWS[-1][1])
    if_diff = table["v(if_p)"] - table["v(if_n)"]
    transfers = []
    for level, (start, stop) in zip(TEST_AMPLITUDES, TEST_WINDOWS):
        # the drain difference i_dp - i_dn is twice the per-side amplitude
        transfers.append(amplitude(table["time"], if_diff, F_IF, start, stop) / (2 * level))
    return [transfer / z_if for transfer in transfers], transfers


def dac_figures(work):
    currents = []
    for index in range(len(DAC_CODES)):
        table = read_table(work / f"model_dac_{index}.dat")
        row = []
        for k in range(DACS):
            into_p = [value for name, value in table.items() if name.lower() == f"i(vout_p{k})"]
            into_n = [value for name, value in table.items() if name.lower() == f"i(vout_n{k})"]
            if len(into_p) != 1 or len(into_n) != 1:
                raise MeasureError(f"model_dac_{index}.dat: DAC {k} currents missing")
            row.append(into_p[0][0] - into_n[0][0])
        currents.append(row)
    currents = np.array(currents)
    by_code = dict(zip(DAC_CODES, currents))

    # half cell and bits from the differences of the codes
    half = by_code[(0, 1, 0)] - by_code[(0, 0, 0)]
    bits = [by_code[(0, 1, 1 << k)] - by_code[(0, 1, 0)] for k in range(5)]
    unit = bits[0]
    if np.any(unit <= 0):
        raise MeasureError("DAC unit current is not positive into if_p at sign low")
    if np.any(by_code[(1, 1, 31)] >= 0):
        raise MeasureError("DAC at code +31 does not inject into if_n")
    weights = np.array([bit / unit for bit in bits] + [half / unit])
    ideal = np.array([1, 2, 4, 8, 16, 0.5])
    relative = weights / ideal[:, None]
    bit_sigma = relative.std(axis=1, ddof=1)
    # bit 0 is the unit, so its spread is taken from the units themselves
    bit_sigma[0] = unit.std(ddof=1) / unit.mean()

    supply = max(first_column(work / f"model_dac_supply_{sign}.dat") for sign in (0, 1))
    return {"unit_a": float(unit.mean()), "bits": tuple(weights[:5].mean(axis=1)),
            "half_units": float(weights[5].mean()), "bit_sigma": bit_sigma,
            "supply_a_per_v": supply}


def first_column(path):
    table = read_table(path)
    values = [value[0] for name, value in table.items() if name.startswith("coupling")]
    if len(values) != DACS:
        raise MeasureError(f"{path}: expected {DACS} couplings")
    return float(max(values))


def comparator_offsets(work):
    """Input offset of each comparator by bisection, in mV."""
    low = np.full(COMPARATORS, -BRACKET_MV)
    high = np.full(COMPARATORS, BRACKET_MV)
    if np.any(decide(work, low)) or not np.all(decide(work, high)):
        raise MeasureError(f"a comparator offset lies outside +/-{BRACKET_MV} mV")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        fired = decide(work, middle)
        high = np.where(fired, middle, high)
        low = np.where(fired, low, middle)
    return (low + high) / 2


def decide(work, offsets_mv):
    simulate_mismatch(work, "model_comp", comparator_deck(offsets_mv))
    path = work / "model_comp.dat"
    table = read_table(path, required=("time",) + tuple(f"v(comp{k})" for k in range(COMPARATORS)))
    check_stop(table, path, 48e-9)
    vdd = float(os.environ["SIGNOFF_VDD"])
    return np.array([table[f"v(comp{k})"][-1] > vdd / 2 for k in range(COMPARATORS)])


def copies_offsets(work):
    path = work / "model_copies.dat"
    table = read_table(path)
    check_stop(table, path, 40e-9)
    return np.array([1e3 * mean(table["time"], table[f"v(if_p{k})"] - table[f"v(if_n{k})"],
                                30e-9, 40e-9) for k in range(COPIES)])


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    main_bench.write_spiceinit(work)

    def run(name, lines):
        main_bench.simulate(work, name, f"loifmixer model bench, {name}", lines)

    # block runs
    run("model_frozen", inline(FROZEN))
    run("model_sweep", inline(SWEEP))
    amplitudes = dict(zip(("a1", "a2", "a3"), TEST_AMPLITUDES))
    run("model_test", inline(fill(TEST, amplitudes)))
    simulate_mismatch(work, "model_dac", dac_deck())
    simulate_mismatch(work, "model_copies", copies_deck())
    offsets = comparator_offsets(work)

    # fit
    frozen = frozen_figures(work)
    gm1, gm3 = sweep_figures(work)
    z_if = frozen["r_if"] / np.sqrt(1 + (F_IF / frozen["if_pole"]) ** 2)
    splits, transfers = drain_test_figures(work, z_if)
    b1, b3 = model.compression_fit(2 * np.array(TEST_AMPLITUDES), transfers)
    dac = dac_figures(work)
    copies = copies_offsets(work)

    chain = model.GainChain(gate_over_pin=frozen["gate_over_pin"], gm=frozen["gm_rf"],
                            split_commutation=splits[0], r_if=frozen["r_if"],
                            if_pole=frozen["if_pole"])
    model_cg = chain.gain_db(F_IF)
    iip3 = model.iip3_dbm(gm1, gm3, b1, b3, frozen["gate_over_source"])

    trim = model.TrimDac(unit_mv=1e3 * dac["unit_a"] * frozen["r_if"], bits=dac["bits"],
                         half_units=dac["half_units"])
    comparator_sigma = float(np.std(offsets, ddof=1))
    if_sigma = float(np.std(copies, ddof=1))
    yield_pct = model.offset_yield_pct(if_sigma, comparator_sigma, trim, dac["bit_sigma"],
                                       draws=DRAWS)

    rejection = model.supply_rejection_db(frozen["coupling_core"],
                                          dac["supply_a_per_v"] * frozen["z_if_tone"])
    half_gain = 2 * chain.gain(F_IF) * frozen["pin_over_source"]
    nf = dsb_noise_figure_db(half_gain, frozen["noise_rf"], frozen["noise_if"])

    # agreement run, whole circuit at code zero
    core = (ROOT / "benches/core.sp").read_text().splitlines()[1:]
    core = [line for line in core if not LEAF_INCLUDES.match(line) and line.strip().lower() != ".end"]
    run("model_core", inline("\n".join(core)))
    path = work / "core.dat"
    table = read_table(path, required=GAIN_VECTORS)
    check_stop(table, path, WINDOW[1])
    circuit_cg = gain_db(table)

    emit("iip3_dbm", iip3)
    emit("cg_error_db", model.gain_error_db(model_cg, circuit_cg))
    emit("offset_yield_pct", yield_pct)
    emit("model_cg_db", model_cg)
    emit("circuit_cg_db", circuit_cg)
    emit("model_supply_rejection_db", rejection)
    emit("model_nf_db", nf)
    emit("gate_over_pin", frozen["gate_over_pin"])
    emit("gate_over_source", frozen["gate_over_source"])
    emit("gm_ms", 1e3 * gm1)
    emit("gm3_ms_per_v2", 1e3 * gm3)
    emit("gm_rf_ms", 1e3 * frozen["gm_rf"])
    emit("split_commutation", splits[0])
    emit("split_commutation_high", splits[-1])
    emit("test_b3_ohm_per_a2", b3)
    emit("r_if_ohm", frozen["r_if"])
    emit("if_pole_mhz", frozen["if_pole"] / 1e6)
    emit("dac_unit_mv", trim.unit_mv)
    emit("comparator_sigma_mv", comparator_sigma)
    emit("if_offset_sigma_mv", if_sigma)
    emit("offset_yield_draws", DRAWS)
    seed = os.environ.get("SIGNOFF_SEED", "unset")
    print(f"note: offset yield sigmas from {COMPARATORS} comparators, {COPIES} whole circuits and "
          f"{DACS} DACs drawn as separate instances with mismatch at seed {seed}, then {DRAWS} "
          f"model draws at seed 1; noise figure is an estimate from frozen LO states")


def fill(text, values):
    for name, value in values.items():
        text = text.replace(f"{{{name}}}", f"{value:.6g}")
    return text


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
