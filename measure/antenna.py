# ------------------------------------------------------------------
# antenna.py  kit antenna deck run and its report
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.kit import KLAYOUT_TECH, kit_path
from measure.waveform import MeasureError

RUNNER = KLAYOUT_TECH + "/drc/run_drc.py"

# A report that lacks any of these categories did not run to the end.
CATEGORIES = ("Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.e_TopMetal2", "Ant.d_Via1", "Ant.f_TopVia2",
              "Ant.g", "Ant.h", "Ant.i")


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def read_report(path):
    """Rule names of a KLayout report database and the items of each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no antenna report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database":
        raise MeasureError(f"{path}: not a KLayout report database")

    names = [element.text or "" for element in root.findall("./categories/category/name")]
    missing = [name for name in CATEGORIES if name not in names]
    if missing:
        raise MeasureError(f"{path}: no category {', '.join(missing)}, so the deck did not finish")

    counts = {name: 0 for name in names}
    for item in root.findall("./items/item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if category not in counts:
            raise MeasureError(f"{path}: item of unknown category {category!r}")
        counts[category] += 1
    return counts


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------
def run(gds, folder, cell="mixer_core", pdk_root=None, python=None, runner=None):
    """Run the kit's antenna deck on one thread and read its report. Returns
    {rule: violations} over every rule of the deck."""
    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"{gds}: no such layout")
    runner = Path(runner) if runner else kit_path(RUNNER, pdk_root)
    python = python or os.environ.get("PYTHON_EXE") or sys.executable

    # old reports must not stand in for this run's
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    command = [python, str(runner), f"--path={gds.resolve()}", f"--topcell={cell}", "--antenna_only",
               "--mp=1", "--density_thr=1", f"--run_dir={folder.resolve()}"]
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise MeasureError(f"antenna deck did not start ({error})") from None

    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise MeasureError(f"{folder}: {len(reports)} reports after the antenna run "
                           f"(exit status {status}, see {log})")
    counts = read_report(reports[0])

    # run_drc.py exits 1 on violations and on its own failures alike
    total = sum(counts.values())
    if (status, total > 0) not in ((0, False), (1, True)):
        raise MeasureError(f"antenna deck exited with {status} and its report holds {total} "
                           f"violations (see {log})")
    return counts


# ------------------------------------------------------------------
# Record rows
# ------------------------------------------------------------------
def rows(counts):
    total = sum(counts.values())
    result = [{"item": "antenna", "value": str(total), "limit": "0", "unit": "violations",
               "verdict": "pass" if total == 0 else "fail",
               "note": f"kit deck antenna.drc, {len(counts)} rules"}]
    for name in sorted(counts):
        if counts[name]:
            result.append({"item": name, "value": str(counts[name]), "limit": "0", "unit": "violations",
                           "verdict": "fail", "note": "antenna rule"})
    return result
