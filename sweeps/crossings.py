#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  shortest benches at the crossing corners
# ------------------------------------------------------------------
import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from measure.waveform import MeasureError
from sweeps.record import ROOT, commit_id, read_figures, row_verdicts, run_signoff, write_record

CONFIG = "signoff/loifmixer.toml"
WORK = ROOT / "build/crossings"
RECORD = ROOT / "runs/crossings.csv"
BENCHES = ("main", "cal", "trim", "cal_offset", "cmfb")
SAMPLES = 2

# benches of other configurations, run only when named
OTHER_CONFIGS = {"lo_path": "signoff/loifmixer_iq.toml", "iq": "signoff/loifmixer_iq.toml",
                 "iq_cal": "signoff/loifmixer_iq.toml"}

# command benches print their figures in command.log
COMMAND_BENCHES = ("main", "iq")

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


def sampled_rows(text, benches):
    """The [[spec]] rows of benches given SAMPLES mismatch samples where they have none.

    The limits are left as they stand. The samples line goes under the
    figure line, so the row keeps its place and its comments.
    """
    parts = re.split(r"(?m)^(?=\[)", text)
    for index, part in enumerate(parts):
        if not part.startswith("[[spec]]"):
            continue
        row = tomllib.loads(part.removeprefix("[[spec]]"))
        if row["figure"].split(".")[0] in benches and "samples" not in row:
            parts[index] = re.sub(r"(?m)^(figure\s*=.*\n)", rf"\1samples = {SAMPLES}\n", part,
                                  count=1)
    return "".join(parts)


def configuration(benches=BENCHES, config=None):
    """The project configuration under build/, every row of benches sampled and the crossings added.

    Rows of the locked limits can be given samples only in a copy, so the
    copy holds the limits file and the project file in one, and includes
    neither.
    """
    config = config or CONFIG
    project = (ROOT / config).read_text()
    includes = re.findall(r'(?m)^include\s*=\s*"([^"]+)"\s*\n', project)
    if len(includes) != 1:
        raise MeasureError(f"{config}: expected one include line, found {len(includes)}")
    limits = (ROOT / includes[0]).read_text()
    body = re.sub(r'(?m)^include\s*=.*\n', "", project, count=1)

    lines = ["# written by sweeps/crossings.py, not part of the sign-off",
             f"# {includes[0]} and {config}, with {SAMPLES} samples on every row of "
             + ", ".join(benches), "",
             sampled_rows(limits, benches).rstrip("\n"), "",
             sampled_rows(body, benches).rstrip("\n")]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd:.2f}",
                  f"temp    = {temp}",
                  f'res     = "{passives}"',
                  f'cap     = "{passives}"',
                  f'hbt     = "{passives}"']
    text = "\n".join(lines) + "\n"

    unsampled = [row["name"] for row in tomllib.loads(text).get("spec", [])
                 if row["figure"].split(".")[0] in benches and row.get("samples") != SAMPLES]
    if unsampled:
        raise MeasureError(f"rows left without {SAMPLES} samples: {', '.join(unsampled)}")

    path = WORK / Path(config).name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.relative_to(ROOT)


def figure_logs(out, bench):
    """The logs that hold the bench's printed figures, one for each run folder."""
    name = "command.log" if bench in COMMAND_BENCHES else "post.log"
    expected = SAMPLES
    found = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(found) != expected:
        raise MeasureError(f"{out}: expected {expected} {name} for {bench}, found {len(found)}")
    return found


def joined_figures(logs):
    """Figures of every run, each with its sample number."""
    figures = {}
    for log in logs:
        head, marker, sample = log.parent.name.rpartition("_sample_")
        if not marker or not sample.isdigit():
            raise MeasureError(f"{log.parent}: not a sample folder")
        for key, value in read_figures(log).items():
            figures[f"{key}@{sample}"] = value
    return figures


def run_one(config, bench, crossing):
    name, process, vdd, temp, passives = crossing
    out = WORK / "runs" / f"{bench}_{name}"

    arguments = [str(config), bench, "--corner", name, "--samples", str(SAMPLES), "-j", "1",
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
    parser.add_argument("benches", nargs="*",
                        help=f"some of {', '.join(BENCHES + tuple(OTHER_CONFIGS))} "
                             f"(default {', '.join(BENCHES)})")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES + tuple(OTHER_CONFIGS)]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    benches = args.benches or list(BENCHES)
    record = RECORD if set(benches) == set(BENCHES) else RECORD.with_name(
        "crossings_" + "_".join(benches) + ".csv")

    commit = commit_id()
    configs = {}
    for bench in benches:
        configs.setdefault(OTHER_CONFIGS.get(bench, CONFIG), []).append(bench)
    written = {name: configuration(group, name) for name, group in configs.items()}
    config_of = {bench: written[name] for name, group in configs.items() for bench in group}
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    rows = [{"bench": bench, "crossing": crossing[0], "status": "not run"}
            for bench, crossing in jobs]
    header = ["written by: make crossings (python3 -m sweeps.crossings "
              f"{' '.join(benches)} --jobs {args.jobs})",
              f"commit: {commit}",
              "configuration: " + ", ".join(f"{path} ({name} with the crossing corners added)"
                                            for name, path in written.items())
              + f", {SAMPLES} samples on every row of the benches run",
              f"every bench runs mismatch samples 1 to {SAMPLES} (figure@sample) and no nominal die"]

    # the record is rewritten as each run ends, so a stopped sweep still leaves one
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {pool.submit(run_one, config_of[job[0]], *job): index
                   for index, job in enumerate(jobs)}
        for done in as_completed(running):
            rows[running[done]] = done.result()
            write_record(record, header, COLUMNS, rows)

    failed = [row for row in rows if row["status"] != "pass"]
    print(f"crossings: {len(rows) - len(failed)} passed, {len(failed)} failed, "
          f"see {record.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
