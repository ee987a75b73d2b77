# ------------------------------------------------------------------
# run_times.py  wall time of every sign-off run, in thread-minutes
# ------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from pathlib import Path

from measure.waveform import MeasureError

def modified(path):
    try:
        return os.stat(path).st_mtime
    except OSError as error:
        raise MeasureError(f"{path}: no time ({error.strerror})") from None


def run_seconds(folder):
    """Wall time of one bench run, from its start file to its last log.

    A deck bench writes run.log.cmd as ngspice starts and post.log when its
    post ends. A command bench writes command.log.cmd and command.log.
    """
    folder = Path(folder)
    if (folder / "command.log.cmd").exists():
        start, ends = folder / "command.log.cmd", [folder / "command.log"]
    elif (folder / "run.log.cmd").exists():
        start, ends = folder / "run.log.cmd", [folder / "run.log"]
        if (folder / "post.log.cmd").exists():
            ends.append(folder / "post.log")
    else:
        raise MeasureError(f"{folder}: no run.log.cmd or command.log.cmd")

    began = modified(start)
    ended = max(modified(path) for path in ends)
    if ended < began:
        raise MeasureError(f"{folder}: ends {began - ended:.3g} s before it starts")
    return ended - began


def thread_seconds(folder, wall):
    """Thread time of one bench run.

    A command bench may run its simulations side by side, each written as
    NAME.sp before ngspice starts and ended by NAME.log, so its thread time is
    the sum of theirs. A deck bench is one ngspice thread.
    """
    folder = Path(folder)
    if not (folder / "command.log.cmd").exists():
        return wall
    total = 0.0
    for deck in folder.glob("*.sp"):
        log = deck.with_suffix(".log")
        if not log.exists():
            raise MeasureError(f"{deck}: no {log.name}, so the simulation did not end")
        took = modified(log) - modified(deck)
        if took < 0:
            raise MeasureError(f"{deck}: ends {-took:.3g} s before it starts")
        total += took
    return total if total > 0 else wall


def split_run(name):
    """Corner and sample of a run folder name (tt, tt_sample_2)."""
    corner, _, sample = name.partition("_sample_")
    if sample and not sample.isdigit():
        raise MeasureError(f"unread run folder name {name}")
    return corner, sample or "nominal"


def spec_runs(spec_folder, label=""):
    rows = []
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, sample = split_run(run.name)
            seconds = run_seconds(run)
            rows.append({"run": label + bench.name, "corner": corner, "sample": sample,
                         "seconds": seconds, "threads": thread_seconds(run, seconds)})
    return rows


def config_runs(folder):
    """Every bench run of one configuration's sign-off folder, faults' reruns last."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no sign-off folder")
    if not (folder / "report.json").is_file():
        raise MeasureError(f"{folder}: no report.json, so the sign-off did not finish")
    if not (folder / "spec").is_dir():
        raise MeasureError(f"{folder}: no spec folder")

    rows = spec_runs(folder / "spec")
    if not rows:
        raise MeasureError(f"{folder}: no bench runs under spec")
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            if (fault / "run/spec").is_dir():
                rows += spec_runs(fault / "run/spec", f"{fault.name}: ")
    return rows


def config_names(source):
    """Sign-off configurations of a checkout, by the name each gives its folder."""
    names = []
    for path in sorted(Path(source, "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with open(path, "rb") as handle:
            names.append(tomllib.load(handle).get("name", path.stem))
    if not names:
        raise MeasureError(f"{source}: no sign-off configurations under signoff/")
    return names


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
def simple_table(header, rows):
    """reStructuredText simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return "\n".join(lines + [rule])


def time_tables(runs):
    """Per-run table and per-configuration sums, runs keyed by configuration."""
    rows = [[name, row["run"], row["corner"], row["sample"], f"{row['seconds']:.0f}",
             f"{row['threads']:.0f}"]
            for name, config in runs.items() for row in config]
    per_run = simple_table(["Configuration", "Bench", "Corner", "Sample", "Wall s", "Thread s"], rows)

    sums = [[name, len(config), f"{sum(row['threads'] for row in config) / 60:.1f}"]
            for name, config in runs.items()]
    total = sum(row["threads"] for config in runs.values() for row in config) / 60
    sums.append(["All", sum(len(config) for config in runs.values()), f"{total:.1f}"])
    per_config = simple_table(["Configuration", "Runs", "Thread-minutes"], sums)
    return per_run, per_config


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time of every sign-off bench run")
    parser.add_argument("source", nargs="?", default=".",
                        help="checkout whose signoff run has run")
    args = parser.parse_args(argv)
    try:
        runs = {name: config_runs(Path(args.source, "build/signoff", name))
                for name in config_names(args.source)}
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    per_run, per_config = time_tables(runs)
    print(per_run)
    print()
    print(per_config)
    return 0


if __name__ == "__main__":
    sys.exit(main())
