#!/usr/bin/env python3
# ------------------------------------------------------------------
# results.py  sign-off records and the README results
# ------------------------------------------------------------------
import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("loifmixer", "mixer_core", "loifmixer_iq")
RECORDS = ROOT / "runs/signoff"
BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"


def git_head(folder):
    return subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=folder,
                          capture_output=True, text=True, check=True).stdout.strip()


# ------------------------------------------------------------------
# Record of a sign-off run
# ------------------------------------------------------------------
def record(source, command, seconds):
    """Copies each configuration's table, values and verdict from a checkout
    whose `make signoff` has run, so that the datasheet reads committed files."""
    source = Path(source).resolve()
    if not (source / ".git").exists():
        sys.exit(f"results: {source} is not a checkout")
    commit = git_head(source)
    for name in CONFIGS:
        folder = source / "build/signoff" / name
        table, values, report = (folder / "spec/table.md", folder / "spec/values.csv",
                                 folder / "report.json")
        for path in (table, values, report):
            if not path.is_file():
                sys.exit(f"results: {path} is missing, so the sign-off of {name} did not finish")
        target = RECORDS / name
        target.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(table, target / "table.md")
        shutil.copyfile(values, target / "values.csv")

        verdict = json.loads(report.read_text())
        summary = {"copied_by": "doc/results.py record", "commit": commit, "command": command,
                   "verdict": verdict["verdict"],
                   "figures": {key: value for key, value in verdict.get("figures", {}).items()
                               if not key.startswith("spec.")},
                   "checks": {key: {"status": check.get("status"), "seconds": check.get("seconds")}
                              for key, check in verdict.get("checks", {}).items()}}
        if seconds is not None:
            summary["ci_signoff_seconds"] = seconds
        (target / "run.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(f"results: recorded {', '.join(CONFIGS)} of commit {commit} in {RECORDS}")


def load(name):
    folder = RECORDS / name
    try:
        return (json.loads((folder / "run.json").read_text()), (folder / "table.md").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"results: no sign-off record of {name} ({error})")


# ------------------------------------------------------------------
# README
# ------------------------------------------------------------------
def config_section(name):
    run, table = load(name)
    lines = [f"`signoff run signoff/{name}.toml` ended SIGNOFF {run['verdict']}.", "", table.strip()]
    if run["figures"]:
        lines += ["", "Figures of the drawn checks: "
                  + ", ".join(f"{key} = {value:g}" for key, value in sorted(run["figures"].items())) + "."]
    return lines


def readme():
    runs = {name: load(name)[0] for name in CONFIGS}
    commits = {run["commit"] for run in runs.values()}
    lines = [BEGIN, f"Tables of the sign-off at commit {', '.join(sorted(commits))} "
             f"({runs['loifmixer']['command']}), copied from runs/signoff/NAME/table.md.", ""]
    for name in CONFIGS:
        lines += config_section(name) + [""]
    lines.append(END)

    path = ROOT / "README.md"
    text = path.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    path.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off records and README results")
    commands = parser.add_subparsers(dest="action", required=True)
    copy = commands.add_parser("record")
    copy.add_argument("source", help="checkout whose make signoff has run")
    copy.add_argument("--command", default="make signoff")
    copy.add_argument("--seconds", type=int)
    commands.add_parser("readme")
    args = parser.parse_args(argv)
    if args.action == "record":
        record(args.source, args.command, args.seconds)
    else:
        readme()


if __name__ == "__main__":
    main()
