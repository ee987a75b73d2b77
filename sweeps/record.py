# ------------------------------------------------------------------
# record.py  signoff sim runs and their CSV records
# ------------------------------------------------------------------
import csv
import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW = re.compile(r"^row (\w+), ([^:]+):")


def commit_id():
    """Short hash of HEAD, marked dirty when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + ("-dirty" if changed else "")


def read_figures(path):
    """Figures printed as "name = number" by a post script or a command bench.

    Other lines are ignored, but an error line or a value that is not a
    number fails, and so does a file without any figure.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.lower().startswith("error"):
            raise MeasureError(f"{path}: {line}")
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}: unparsed figure line '{line}'") from None
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def row_verdicts(text):
    """Row name and status from the row lines that signoff sim prints."""
    verdicts = {}
    for line in text.splitlines():
        found = ROW.match(line.strip())
        if found:
            verdicts[found.group(1)] = found.group(2).strip()
    return verdicts


def run_signoff(arguments, log_path):
    """One signoff sim call, its output kept in log_path. Returns exit code and output."""
    command = ["signoff", "sim"] + list(arguments)
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def write_record(path, header, columns, rows):
    """CSV with '#' lines for its provenance ahead of the column names."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
