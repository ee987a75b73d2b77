#!/usr/bin/env python3
# ------------------------------------------------------------------
# iq.py  I/Q pair records, mismatch seeds and planted offset
# ------------------------------------------------------------------
import argparse
import re
import sys

from measure.waveform import MeasureError
from sweeps.record import ROOT, commit_id, read_figures, row_verdicts, run_signoff, write_record

CONFIG = "signoff/loifmixer_iq.toml"
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.IGNORECASE | re.MULTILINE)

MISMATCH_SAMPLES = 20
MISMATCH_OUT = ROOT / "build/iq_mismatch"
MISMATCH_RECORD = ROOT / "runs/iq_mismatch.csv"
MISMATCH_FIGURES = ("phase_error_deg", "gain_imbalance_db", "image_rejection_db", "cg_i_db",
                    "cg_q_db")

PSR_CORNERS = ("tt", "ss_cold", "ff_hot")
PSR_OUT = ROOT / "build/iq_psr_offset"
PSR_RECORD = ROOT / "runs/iq_psr_offset.csv"
PSR_FIGURES = ("offset_before_i_mv", "code_i", "code_q", "supply_rejection_i_db",
               "supply_rejection_q_db", "residual_i_mv", "residual_q_mv")
PSR_BENCH = """
# ------------------------------------------------------------------
# Record bench, planted offset at the trimmed code
# ------------------------------------------------------------------
[[bench]]
name    = "iq_psr_offset"
command = "python3 benches/iq_psr_offset.py"
cell    = ["strongarm", "trim_dac", "bias_gen", "cm_loop", "mixer_core", "lo_polyphase",
           "lo_buffer"]
minutes = 60
"""


def folder_row(folder, log_name, names):
    """Seed and figures of one run folder; the status says what went wrong."""
    row = {name: "" for name in names}
    row["seed"] = ""
    try:
        header = folder / "header.spice"
        if not header.is_file():
            raise MeasureError(f"{header}: no such file")
        seed = SEED.search(header.read_text())
        if not seed:
            raise MeasureError(f"{header}: no seed option")
        row["seed"] = int(seed.group(1))

        figures = read_figures(folder / log_name)
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{folder / log_name}: missing {', '.join(missing)}")
        row.update({name: f"{figures[name]:.4g}" for name in names})
        row["status"] = "measured"
    except MeasureError as error:
        row["status"] = f"error: {error}"
    return row


# ------------------------------------------------------------------
# Mismatch seeds at tt
# ------------------------------------------------------------------
def mismatch(jobs):
    commit = commit_id()
    arguments = [CONFIG, "iq", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES),
                 "-j", str(jobs), "--out", str(MISMATCH_OUT.relative_to(ROOT))]
    code, text = run_signoff(arguments, MISMATCH_OUT.with_suffix(".log"))

    rows = []
    for sample in range(1, MISMATCH_SAMPLES + 1):
        folder = MISMATCH_OUT / "spec" / "iq" / f"tt_sample_{sample}"
        rows.append({"corner": "tt", "sample": sample,
                     **folder_row(folder, "command.log", MISMATCH_FIGURES)})
    verdicts = row_verdicts(text)
    header = ["written by: make iq-mismatch (python3 -m sweeps.iq mismatch)",
              f"commit: {commit}",
              "command: signoff sim " + " ".join(arguments),
              f"signoff exit {code}; rows: "
              + "; ".join(f"{row} {state}" for row, state in verdicts.items()),
              "phase error and gain imbalance are magnitudes; the rows judge every sample, "
              "status says only whether a sample gave its figures"]
    columns = ("corner", "sample", "seed") + MISMATCH_FIGURES + ("status",)
    write_record(MISMATCH_RECORD, header, columns, rows)
    return report("iq-mismatch", rows, code, MISMATCH_RECORD)


# ------------------------------------------------------------------
# Planted offset in channel I
# ------------------------------------------------------------------
def psr_configuration():
    """The pair's configuration with the record bench added, under build/."""
    path = PSR_OUT / "loifmixer_iq.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# written by sweeps/iq.py, not part of the sign-off\n"
                    f'include = "{CONFIG}"\n{PSR_BENCH}')
    return path.relative_to(ROOT)


def psr_offset(jobs):
    commit = commit_id()
    config = psr_configuration()
    arguments = [str(config), "iq_psr_offset", "--corner", ",".join(PSR_CORNERS),
                 "--samples", "0", "-j", str(jobs), "--out", str((PSR_OUT / "runs").relative_to(ROOT))]
    code, text = run_signoff(arguments, PSR_OUT / "run.log")

    rows = []
    for corner in PSR_CORNERS:
        folder = PSR_OUT / "runs" / "spec" / "iq_psr_offset" / corner
        rows.append({"corner": corner, **folder_row(folder, "command.log", PSR_FIGURES)})
    header = ["written by: make iq-psr-offset (python3 -m sweeps.iq psr-offset)",
              f"commit: {commit}",
              f"configuration: {config} ({CONFIG} with the record bench iq_psr_offset added)",
              "command: signoff sim " + " ".join(arguments),
              f"signoff exit {code}",
              "38 mV planted in channel I by a bench current into ifi_p, both channels "
              "searched, then the pair run at the found codes as pins; nominal die at each corner"]
    columns = ("corner", "seed") + PSR_FIGURES + ("status",)
    write_record(PSR_RECORD, header, columns, rows)
    return report("iq-psr-offset", rows, code, PSR_RECORD)


def report(name, rows, code, record):
    missing = [row for row in rows if row["status"] != "measured"]
    print(f"{name}: {len(rows) - len(missing)} of {len(rows)} runs measured, signoff exit {code}, "
          f"see {record.relative_to(ROOT)}")
    return 1 if missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q pair records")
    parser.add_argument("record", choices=("mismatch", "psr-offset"))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        return mismatch(args.jobs) if args.record == "mismatch" else psr_offset(args.jobs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
