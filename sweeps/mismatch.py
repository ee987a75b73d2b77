#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch.py  calibration over 20 fixed mismatch seeds
# ------------------------------------------------------------------
import argparse
import re
import sys

from measure.waveform import MeasureError
from sweeps.record import ROOT, commit_id, read_figures, row_verdicts, run_signoff, write_record

CONFIG = "signoff/loifmixer.toml"
CORNERS = ("tt", "ss_cold")
SAMPLES = 20
OUT = ROOT / "build/mismatch/cal"
RECORD = ROOT / "runs/mismatch_cal.csv"
COLUMNS = ("corner", "sample", "seed", "cycles", "offset_before_mv", "residual_mv", "status")
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.IGNORECASE | re.MULTILINE)


def sample_row(corner, sample):
    folder = OUT / "spec" / "cal" / f"{corner}_sample_{sample}"
    row = {"corner": corner, "sample": sample, "seed": "", "cycles": "",
           "offset_before_mv": "", "residual_mv": "", "status": ""}
    try:
        deck = folder / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"{deck}: no such deck")
        seed = SEED.search(deck.read_text())
        if not seed:
            raise MeasureError(f"{deck}: no seed option")
        row["seed"] = int(seed.group(1))

        figures = read_figures(folder / "post.log")
        missing = [name for name in ("cycles", "offset_before_mv", "residual_mv")
                   if name not in figures]
        if missing:
            raise MeasureError(f"{folder}/post.log: missing {', '.join(missing)}")
        row["cycles"] = int(figures["cycles"])
        row["offset_before_mv"] = f"{figures['offset_before_mv']:.4g}"
        row["residual_mv"] = f"{figures['residual_mv']:.4g}"
        row["status"] = "measured"
    except MeasureError as error:
        row["status"] = f"error: {error}"
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="cal over fixed mismatch seeds")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)

    commit = commit_id()
    arguments = [CONFIG, "cal", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
                 "-j", str(args.jobs), "--out", str(OUT.relative_to(ROOT))]
    code, text = run_signoff(arguments, ROOT / "build/mismatch/cal.log")

    rows = [sample_row(corner, sample) for corner in CORNERS for sample in range(1, SAMPLES + 1)]
    verdicts = row_verdicts(text)
    header = ["written by: make mismatch (python3 -m sweeps.mismatch)",
              f"commit: {commit}",
              "command: signoff sim " + " ".join(arguments),
              f"signoff exit {code}; rows: "
              + "; ".join(f"{row} {state}" for row, state in verdicts.items()),
              "the rows judge every sample; status says only whether a sample gave its figures"]
    write_record(RECORD, header, COLUMNS, rows)

    missing = [row for row in rows if row["status"] != "measured"]
    print(f"mismatch: {len(rows) - len(missing)} of {len(rows)} samples measured, signoff exit {code}, "
          f"see {RECORD.relative_to(ROOT)}")
    return 1 if missing or code != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
