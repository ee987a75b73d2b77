#!/usr/bin/env python3
# ------------------------------------------------------------------
# two_tone.py  two-tone IIP3 of the extracted core
# ------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from main import body, write_spiceinit  # noqa: E402
from measure.bench import GAIN_VECTORS, WINDOW, emit  # noqa: E402
from points import run_command, run_point  # noqa: E402
from measure.two_tone import LEVELS_DBM, half_amplitude, intercept_dbm, level_tag, tone_amplitudes  # noqa: E402

F_ONE, F_TWO, F_LO = 5.52e9, 5.54e9, 5.48e9
WORKERS    = 3


def run_level(work, level):
    deck = body(ROOT / "benches/two_tone.sp") + [f".param tone_half={half_amplitude(level):.6g}"]
    table = run_point(work / f"tone_{level_tag(level)}", "two_tone", f"loifmixer two-tone bench, {level:g} dBm a tone",
                      deck, GAIN_VECTORS, WINDOW[1])
    return tone_amplitudes(table["time"], table["v(if_p)"] - table["v(if_n)"],
                           F_ONE, F_TWO, F_LO, *WINDOW)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(work)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda level: run_level(work, level), LEVELS_DBM))

    for level, (fundamental, product) in zip(LEVELS_DBM, results):
        emit(f"if_tone_{level_tag(level)}_mv", fundamental * 1e3)
        emit(f"im3_{level_tag(level)}_mv", product * 1e3)

    found = intercept_dbm(LEVELS_DBM, [r[0] for r in results], [r[1] for r in results])
    for level, value in zip(LEVELS_DBM, found["each_dbm"]):
        emit(f"iip3_{level_tag(level)}_dbm", value)
    emit("im3_slope", found["im3_slope"])
    emit("iip3_dbm", found["iip3_dbm"])
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
