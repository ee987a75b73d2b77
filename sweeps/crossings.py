#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  shortest benches at the crossing corners
# ------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from measure.waveform import MeasureError
from sweeps.record import ROOT, commit_id, read_figures, row_verdicts, run_signoff, write_record

CONFIG = "signoff/loifmixer.toml"
WORK = ROOT / "build/crossings"
RECORD = ROOT / "runs/crossings.csv"
BENCHES = ("main", "cal", "trim", "cal_offset", "cmfb")
SAMPLED = ("main", "cal")

# ------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------
#               name            process  vdd    temp  passives
CROSSINGS = [("ss_hot",         "ss",    1.08,    85, "bcs"),
             ("ff_cold",        "ff",    1.32,   -40, "wcs"),
             ("ff_hot_low",     "ff",    1.08,    85, "bcs"),
             ("ss_cold_bcs",    "ss",    1.08,   -40, "bcs")]

COLUMNS = ("bench", "crossing", "process", "vdd", "temp", "passives", "status", "rows",
           "figures", "command")


def configuration():
    """The project configuration with the crossings added as corners, under build/."""
    lines = ["# written by sweeps/crossings.py, not part of the sign-off",
             f'include = "{CONFIG}"']
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd:.2f}",
                  f"temp    = {temp}",
                  f'res     = "{passives}"',
                  f'cap     = "{passives}"',
                  f'hbt     = "{passives}"']
    path = WORK / "loifmixer.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path.relative_to(ROOT)


def figure_logs(out, bench):
    """The logs that hold the bench's printed figures, one for each run folder."""
    name = "command.log" if bench == "main" else "post.log"
    expected = 2 if bench in SAMPLED else 1
    found = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(found) != expected:
        raise MeasureError(f"{out}: expected {expected} {name} for {bench}, found {len(found)}")
    return found


def joined_figures(logs):
    """Figures of every run, with the sample folder's suffix when there are several."""
    figures = {}
    for log in logs:
        suffix = log.parent.name.rpartition("_sample_")[2] if len(logs) > 1 else ""
        for key, value in read_figures(log).items():
            figures[f"{key}@{suffix}" if suffix else key] = value
    return figures


def run_one(config, bench, crossing):
    name, process, vdd, temp, passives = crossing
    out = WORK / "runs" / f"{bench}_{name}"

    # signoff takes no single sample, so sampled benches run CI's two
    arguments = [str(config), bench, "--corner", name, "-j", "1",
                 "--out", str(out.relative_to(ROOT))]
    code, text = run_signoff(arguments, WORK / "logs" / f"{bench}_{name}.log")
    verdicts = row_verdicts(text)

    try:
        figures = joined_figures(figure_logs(out, bench))
        unmet = [row for row, status in verdicts.items() if not status.startswith(("met", "measured"))]
        if unmet:
            status = "fail: " + " ".join(unmet)
        elif code != 0:
            status = f"fail: signoff exit {code}"
        elif not verdicts:
            status = "fail: no row judged"
        else:
            status = "pass"
    except MeasureError as error:
        figures, status = {}, f"error: {error}"

    return {"bench": bench, "crossing": name, "process": process, "vdd": f"{vdd:.2f}",
            "temp": temp, "passives": passives, "status": status,
            "rows": "; ".join(f"{row} {state}" for row, state in verdicts.items()),
            "figures": "; ".join(f"{key}={value:.6g}" for key, value in figures.items()),
            "command": "signoff sim " + " ".join(arguments)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches at the crossing corners")
    parser.add_argument("benches", nargs="*", help=f"some of {', '.join(BENCHES)} (default all)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    benches = args.benches or list(BENCHES)
    record = RECORD if set(benches) == set(BENCHES) else RECORD.with_name(
        "crossings_" + "_".join(benches) + ".csv")

    commit = commit_id()
    config = configuration()
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    rows = [{"bench": bench, "crossing": crossing[0], "status": "not run"}
            for bench, crossing in jobs]
    header = ["written by: make crossings (python3 -m sweeps.crossings "
              f"{' '.join(benches)} --jobs {args.jobs})",
              f"commit: {commit}",
              f"configuration: {config}, which adds the crossing corners to {CONFIG}",
              "main and cal run mismatch samples 1 and 2 (figure@sample), the others one nominal run"]

    # the record is rewritten as each run ends, so a stopped sweep still leaves one
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {pool.submit(run_one, config, *job): index for index, job in enumerate(jobs)}
        for done in as_completed(running):
            rows[running[done]] = done.result()
            write_record(record, header, COLUMNS, rows)

    failed = [row for row in rows if row["status"] != "pass"]
    print(f"crossings: {len(rows) - len(failed)} passed, {len(failed)} failed, "
          f"see {record.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
