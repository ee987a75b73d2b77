#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  block runs, model fit and agreement run
# ------------------------------------------------------------------
import dataclasses
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import main as main_bench  # noqa: E402
from measure.bench import F_IF, WINDOW, GAIN_VECTORS, check_stop, emit, gain_db  # noqa: E402
from measure.noise import check_frozen, dsb_noise_figure_db  # noqa: E402
from measure.spectrum import mean  # noqa: E402
from measure.two_tone import F_LO, F_ONE, F_TWO, cubic_ratios, half_amplitude, tone_phasors  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from model import loifmixer_model as model  # noqa: E402

F_TONE = 30e6
IF_DROP = 0.44
IF_LOW, IF_HIGH = F_ONE - F_LO, F_TWO - F_LO
TEST_LEVEL_DBM = -30.0
DECKS = ROOT / "benches/model"
COMPARATORS = 8
DACS = 4
COPIES = 4
BISECTION_STEPS = 12
BRACKET_MV = 20.0
DRAWS = 1000
RUNS_AT_ONCE = 4

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
# Leaf cells come from $SIGNOFF_NETLIST, so the core deck's own block
# includes are dropped.
LEAF_INCLUDES = re.compile(r"\s*\.include\s+spice/(strongarm|trim_dac|bias_gen|cm_loop)\.sp",
                           re.IGNORECASE)


def deck(path, **parameters):
    """A deck's lines with its includes inlined and parameters set after its own."""
    lines = main_bench.body(path, skip=LEAF_INCLUDES)
    return lines + [f".param {name}={value:.9g}" for name, value in parameters.items()]


# sign, half, magnitude; sign high injects into if_n (the order of benches/model/dac.sp)
DAC_CODES = ((0, 0, 0), (0, 1, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1), (0, 1, 2), (0, 1, 4),
             (0, 1, 8), (0, 1, 16), (0, 1, 31), (1, 1, 31))


MISMATCH_LIBS = re.compile(r"^(\.lib\s+\S+corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(_mismatch)?\s*$",
                           re.IGNORECASE)


def mismatch_header(work, header):
    """The sign-off header with the corner's mismatch libraries, written once.

    The model rows run without samples, so the header that signoff writes has
    no mismatch. The spread decks switch it on themselves, because their
    separate instances are what gives the sigmas.
    """
    lines = Path(header).read_text().splitlines()
    switched = [MISMATCH_LIBS.sub(lambda found: found.group(1) + "_mismatch", line) for line in lines]
    if sum(line.endswith("_mismatch") for line in switched) < 5:
        raise MeasureError("header has no corner libraries to switch to mismatch")
    path = work / "header_mismatch.spice"
    path.write_text("\n".join(switched) + "\n")
    return path


def simulate(work, name, lines, header=None):
    main_bench.simulate(work, name, f"loifmixer model bench, {name}", lines, header)


# ------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------
class NotRun(Exception):
    pass


def side_by_side(jobs, workers=RUNS_AT_ONCE):
    """Results of (name, function) jobs run in threads, by name in the given order.

    Jobs start in the order given. After a failure the jobs not yet started
    are skipped, while those already running finish, because their ngspice
    processes are not stopped. Every failure is then raised together.
    """
    names = [name for name, _ in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"job names repeat: {names}")
    failed = threading.Event()

    def guarded(job):
        if failed.is_set():
            raise NotRun("not run after a failure")
        try:
            return job()
        except BaseException:
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(guarded, job) for name, job in jobs}

    results, failures = {}, []
    for name, future in futures.items():
        error = future.exception()
        if error is None:
            results[name] = future.result()
        else:
            failures.append(f"{name}: {describe(error)}")
    if failures:
        raise MeasureError("; ".join(failures))
    return results


def describe(error):
    if isinstance(error, (MeasureError, model.ModelError, NotRun)):
        return str(error)
    return f"{type(error).__name__}: {error}"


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


def test_current(frozen):
    """Drain current a side that the transconductor delivers at the test level."""
    return frozen["gm_rf"] * frozen["gate_over_source"] * half_amplitude(TEST_LEVEL_DBM)


def quad_test_figures(work, frozen, test_half):
    """Share of the drain current at the IF and the quad side's cubic ratios."""
    path = work / "model_quad.dat"
    table = read_table(path, required=("time", "v(if_p)", "v(if_n)"))
    check_stop(table, path, WINDOW[1])
    found = tone_phasors(table["time"], table["v(if_p)"] - table["v(if_n)"], F_ONE, F_TWO, F_LO,
                         *WINDOW)

    # the drain difference i_dp - i_dn is twice the current of a side
    splits = [abs(found[name]) / (2 * test_half)
              / model.single_pole_load(frozen["r_if"], frozen["if_pole"], f)
              for name, f in (("tone_low", IF_LOW), ("tone_high", IF_HIGH))]
    return float(np.mean(splits)), cubic_ratios(found)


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


def comparator_offsets(work, header):
    """Input offset of each comparator by bisection, in mV."""
    low = np.full(COMPARATORS, -BRACKET_MV)
    high = np.full(COMPARATORS, BRACKET_MV)
    if np.any(decide(work, header, low)) or not np.all(decide(work, header, high)):
        raise MeasureError(f"a comparator offset lies outside +/-{BRACKET_MV} mV")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        fired = decide(work, header, middle)
        high = np.where(fired, middle, high)
        low = np.where(fired, low, middle)
    return (low + high) / 2


def decide(work, header, offsets_mv):
    offsets = {f"offset{k}": offset for k, offset in enumerate(offsets_mv)}
    simulate(work, "model_comp", deck(DECKS / "comparator.sp", if_drop=IF_DROP, **offsets), header)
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
# Block runs
# ------------------------------------------------------------------
def agreement_gain(work):
    """Conversion gain of the whole circuit at code zero, in dB."""
    simulate(work, "model_core", deck(ROOT / "benches/core.sp"))
    path = work / "core.dat"
    table = read_table(path, required=GAIN_VECTORS)
    check_stop(table, path, WINDOW[1])
    return gain_db(table)


def gain_chain_figures(work):
    """Frozen-state figures, then the quad run that needs their test current."""
    simulate(work, "model_frozen", deck(DECKS / "frozen.sp"))
    frozen = frozen_figures(work)
    test_half = test_current(frozen)
    simulate(work, "model_quad", deck(DECKS / "quad_two_tone.sp", test_half=test_half))
    return frozen, test_half, quad_test_figures(work, frozen, test_half)


def sweep_run(work):
    simulate(work, "model_sweep", deck(DECKS / "sweep.sp"))
    return sweep_figures(work)


def dac_run(work, header):
    simulate(work, "model_dac", deck(DECKS / "dac.sp", if_drop=IF_DROP), header)
    return dac_figures(work)


def copies_run(work, header):
    simulate(work, "model_copies", deck(DECKS / "copies.sp"), header)
    return copies_offsets(work)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    main_bench.write_spiceinit(work)
    mismatch = mismatch_header(work, os.environ["SIGNOFF_HEADER"])

    # block runs and agreement run, the longest first
    runs = side_by_side([
        ("agreement", lambda: agreement_gain(work)),
        ("gain_chain", lambda: gain_chain_figures(work)),
        ("comparators", lambda: comparator_offsets(work, mismatch)),
        ("sweep", lambda: sweep_run(work)),
        ("dac", lambda: dac_run(work, mismatch)),
        ("copies", lambda: copies_run(work, mismatch)),
    ])
    circuit_cg = runs["agreement"]
    frozen, test_half, (split, (ratio_low, ratio_high)) = runs["gain_chain"]
    offsets = runs["comparators"]
    gm1, gm3 = runs["sweep"]
    dac = runs["dac"]
    copies = runs["copies"]

    # fit
    chain = model.GainChain(gate_over_pin=frozen["gate_over_pin"], gm=frozen["gm_rf"],
                            split_commutation=split, r_if=frozen["r_if"],
                            if_pole=frozen["if_pole"])
    model_cg = chain.gain_db(F_IF)
    gate_gain = {f: chain.gain(f) / chain.gate_over_pin for f in (IF_LOW, IF_HIGH)}
    third = model.ThirdOrder(gm1=gm1, gm3=gm3, gain_low=gate_gain[IF_LOW],
                             gain_high=gate_gain[IF_HIGH], ratio_low=ratio_low,
                             ratio_high=ratio_high)
    iip3 = model.iip3_dbm(third, frozen["gate_over_source"])
    alone = {"transconductor": dataclasses.replace(third, ratio_low=0, ratio_high=0),
             "quad": dataclasses.replace(third, gm3=0.0)}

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
    emit("split_commutation", split)
    emit("test_current_ma", 1e3 * test_half)
    for name, ratio in (("low", ratio_low), ("high", ratio_high)):
        emit(f"quad_ratio_{name}_per_v2", abs(ratio))
        emit(f"quad_ratio_{name}_deg", np.degrees(np.angle(ratio)))
    for name, part in alone.items():
        emit(f"iip3_{name}_alone_dbm", model.iip3_dbm(part, frozen["gate_over_source"]))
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


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
