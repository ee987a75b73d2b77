#!/usr/bin/env python3
# ------------------------------------------------------------------
# results.py  copies the sign-off table into README.md
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/loifmixer/spec/table.md"
BEGIN = "<!-- results begin: written by doc/results.py -->"
END = "<!-- results end -->"


def main():
    if not TABLE.is_file():
        sys.exit(f"results: {TABLE} is missing, run make signoff first")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    lines = [BEGIN,
             f"Table of `signoff run signoff/loifmixer.toml` at commit {commit}, "
             "copied from build/signoff/loifmixer/spec/table.md.",
             "",
             TABLE.read_text().strip(),
             END]

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    readme.write_text(head + "\n".join(lines) + tail)


if __name__ == "__main__":
    main()
