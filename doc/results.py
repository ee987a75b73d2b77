#!/usr/bin/env python3
# ------------------------------------------------------------------
# results.py  copies the sign-off tables into README.md
# ------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("loifmixer", "mixer_core")
BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"


def config_section(name):
    folder = ROOT / "build/signoff" / name
    table, report = folder / "spec/table.md", folder / "report.json"
    if not table.is_file() or not report.is_file():
        sys.exit(f"results: {folder} has no table or report, run make signoff first")
    verdict = json.loads(report.read_text())
    figures = {key: value for key, value in verdict.get("figures", {}).items()
               if not key.startswith("spec.")}
    lines = [f"`signoff run signoff/{name}.toml` ended SIGNOFF {verdict['verdict']}.", ""]
    lines.append(table.read_text().strip())
    if figures:
        lines += ["", "Figures of the drawn checks: "
                  + ", ".join(f"{key} = {value:g}" for key, value in sorted(figures.items())) + "."]
    return lines


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    lines = [BEGIN, f"Tables of the sign-off at commit {commit}, copied from "
             "build/signoff/NAME/spec/table.md.", ""]
    for name in CONFIGS:
        lines += config_section(name) + [""]
    lines.append(END)

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main()
