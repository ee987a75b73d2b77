#!/usr/bin/env python3
# ------------------------------------------------------------------
# tank.py  tank resonance and gain against RF frequency
# ------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from main import body, simulate, write_spiceinit  # noqa: E402
from points import run_command, run_point  # noqa: E402
from measure.bench import GAIN_VECTORS, WINDOW, emit  # noqa: E402
from measure.mixer import conversion_gain_db  # noqa: E402
from measure.spectrum import amplitude  # noqa: E402
from measure.tank import admittance_figures, one_db_band  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

F_CENTRE = 5.50e9
F_IF     = 20e6
RF_STEPS = [4.50e9 + 0.25e9 * k for k in range(9)]
WORKERS  = 2

# the RF source gives about 25 mV differential at the pins
RF_FLOOR = 5e-3


def tag(frequency):
    return f"{frequency / 1e9:.2f}".replace(".", "p")


# ------------------------------------------------------------------
# Admittance
# ------------------------------------------------------------------
def admittance(work):
    simulate(work, "tank_y", "loifmixer tank bench, admittance", body(ROOT / "benches/tank_y.sp"))
    return admittance_figures(work / "tank_y.dat", F_CENTRE)


# ------------------------------------------------------------------
# Gain sweep
# ------------------------------------------------------------------
def gain_point(work, frequency):
    # the later .param overrides the default in dut.inc
    deck = body(ROOT / "benches/core.sp") + [f".param f_rf={frequency:.6g} f_lo={frequency - F_IF:.6g}"]
    path = work / f"rf_{tag(frequency)}" / "core.dat"
    table = run_point(path.parent, "core", f"loifmixer tank bench, RF at {frequency / 1e9:.2f} GHz",
                      deck, GAIN_VECTORS, WINDOW[1])
    rf = amplitude(table["time"], table["v(rf_p)"] - table["v(rf_n)"], frequency, *WINDOW)
    if rf < RF_FLOOR:
        raise MeasureError(f"{path}: {rf * 1e3:.3g} mV at {frequency:g} Hz, so the RF frequency was not set")
    return conversion_gain_db(table["time"], table["v(if_p)"], table["v(if_n)"], table["v(rf_p)"],
                              table["v(rf_n)"], F_IF, frequency, *WINDOW)


def attempt(work, frequency):
    try:
        return gain_point(work, frequency), None
    except MeasureError as error:
        return None, str(error)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(work)
    failures = []

    try:
        found = admittance(work)
        emit("f0_ghz", found["f0_hz"] / 1e9)
        emit("g0_ms", found["g0"] * 1e3)
    except MeasureError as error:
        failures.append(f"admittance: {error}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda frequency: attempt(work, frequency), RF_STEPS))

    for frequency, (gain, error) in zip(RF_STEPS, results):
        if error:
            failures.append(f"RF {frequency / 1e9:.2f} GHz: {error}")
        else:
            emit(f"cg_{tag(frequency)}_db", gain)

    if not failures:
        band = one_db_band(RF_STEPS, [gain for gain, _ in results])
        emit("cg_peak_db", band["peak_db"])
        emit("f_peak_ghz", band["peak_hz"] / 1e9)
        emit("bw_low_ghz", band["low_hz"] / 1e9)
        emit("bw_high_ghz", band["high_hz"] / 1e9)
        emit("bw_1db_ghz", (band["high_hz"] - band["low_hz"]) / 1e9)
        emit("bw_low_found", int(band["low_found"]))
        emit("bw_high_found", int(band["high_found"]))

    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(run_command(main))
