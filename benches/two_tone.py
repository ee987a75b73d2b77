#!/usr/bin/env python3
# ------------------------------------------------------------------
# two_tone.py  two-tone IIP3 of the extracted core
# ------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from main import body, write_spiceinit  # noqa: E402
from measure.bench import GAIN_VECTORS, WINDOW, emit  # noqa: E402
from measure.spectrum import amplitude, mean  # noqa: E402
from points import run_command, run_point  # noqa: E402
from measure.two_tone import (F_LO, F_ONE, F_TWO, LEVELS_DBM, half_amplitude, intercept_dbm,  # noqa: E402
                               level_tag, tone_phasors)

F_BEAT     = F_TWO - F_ONE
WORKERS    = 3
DECKS      = {"": "benches/two_tone.sp", "held_": "benches/two_tone_held.sp"}
BIAS       = {"": "v(xdut.xchannel.vb_lo)", "held_": "v(vb_lo)"}


def run_level(work, level, variant, vb_hold=None):
    """IF phasors of one run and the levels that the beat moves."""
    deck = body(ROOT / DECKS[variant]) + [f".param tone_half={half_amplitude(level):.6g}"]
    if vb_hold is not None:
        deck.append(f".param vb_hold={vb_hold:.6g}")
    table = run_point(work / f"{variant}tone_{level_tag(level)}", "two_tone",
                      f"loifmixer two-tone bench, {level:g} dBm a tone", deck,
                      GAIN_VECTORS + (BIAS[variant],), WINDOW[1])
    t = table["time"]
    common = (table["v(if_p)"] + table["v(if_n)"]) / 2
    bias = table[BIAS[variant]]
    return {"phasors": tone_phasors(t, table["v(if_p)"] - table["v(if_n)"], F_ONE, F_TWO, F_LO,
                                    *WINDOW),
            "cm_beat": amplitude(t, common, F_BEAT, *WINDOW),
            "vb_lo_beat": amplitude(t, bias, F_BEAT, *WINDOW),
            "vb_lo_mean": mean(t, bias, *WINDOW)}


def report(variant, results):
    """Figures of every level and the intercept fitted over them."""
    tones, products = [], []
    for level, found in zip(LEVELS_DBM, results):
        tag = level_tag(level)
        magnitude = {name: abs(value) for name, value in found["phasors"].items()}
        emit(f"{variant}if_low_{tag}_mv", magnitude["tone_low"] * 1e3)
        emit(f"{variant}if_high_{tag}_mv", magnitude["tone_high"] * 1e3)
        emit(f"{variant}im3_low_{tag}_mv", magnitude["im3_low"] * 1e3)
        emit(f"{variant}im3_high_{tag}_mv", magnitude["im3_high"] * 1e3)
        emit(f"{variant}cm_beat_{tag}_mv", found["cm_beat"] * 1e3)
        emit(f"{variant}vb_lo_beat_{tag}_mv", found["vb_lo_beat"] * 1e3)
        emit(f"{variant}vb_lo_{tag}_v", found["vb_lo_mean"])
        tones.append(min(magnitude["tone_low"], magnitude["tone_high"]))
        products.append(max(magnitude["im3_low"], magnitude["im3_high"]))

    found = intercept_dbm(LEVELS_DBM, tones, products)
    for level, value in zip(LEVELS_DBM, found["each_dbm"]):
        emit(f"{variant}iip3_{level_tag(level)}_dbm", value)
    emit(f"{variant}im3_slope", found["im3_slope"])
    emit(f"{variant}iip3_dbm", found["iip3_dbm"])


def main():
    parser = argparse.ArgumentParser(description="two-tone IIP3 of the extracted core")
    parser.add_argument("--held", action="store_true",
                        help="also run each level with vb_lo held at the mean of its own run")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(work)

    def both(level):
        plain = run_level(work, level, "")
        held = run_level(work, level, "held_", plain["vb_lo_mean"]) if args.held else None
        return plain, held

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(both, LEVELS_DBM))

    report("", [plain for plain, _ in results])
    if args.held:
        report("held_", [held for _, held in results])
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
