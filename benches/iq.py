#!/usr/bin/env python3
# ------------------------------------------------------------------
# iq.py  I/Q pair bench with its single channel reference
# ------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import main as main_bench  # noqa: E402
from measure.bench import emit, iq_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

RUNS = {
    "pair":      ("loifmixer_iq pair bench, both channels at code zero", "iq_run.sp"),
    "reference": ("loifmixer_iq pair bench, single channel reference", "iq_reference.sp"),
}


def run(work, name):
    title, deck = RUNS[name]
    main_bench.simulate(work, name, title, main_bench.body(ROOT / "benches" / deck))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    main_bench.write_spiceinit(work)

    # the reference is short, so both runs take one thread each side by side
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        for job in [pool.submit(run, work, name) for name in RUNS]:
            job.result()

    for name, value in iq_figures(work / "iq.dat", work / "iq_reference.dat").items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
