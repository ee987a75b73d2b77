# ------------------------------------------------------------------
# records.py  layout and tank records under runs/
# ------------------------------------------------------------------
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

from layout import rules
from measure import twins
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

F_TANK    = 5.50e9
F_MARGIN  = 0.05
L_MINIMUM = 7e-9
RF_STEPS  = [4.50e9 + 0.25e9 * k for k in range(9)]
F_IF      = 20e6

COLUMNS = ("item", "value", "limit", "unit", "verdict", "note")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!runs"], cwd=ROOT, check=True, capture_output=True,
                                 text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return f"{head} with uncommitted changes" if changed else head


def write(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for entry in rows:
            writer.writerow({key: entry.get(key, "") for key in COLUMNS})


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def layout_rows(gds, netlist):
    rows = []
    try:
        for entry in rules.measure(gds):
            rows.append({"item": entry["item"], "value": number(entry["value_um"]),
                         "limit": f"{entry['limit_um']:g}", "unit": "um",
                         "verdict": entry["verdict"], "note": entry["note"]})
    except MeasureError as error:
        rows.append({"item": "kit rules", "verdict": "error", "note": str(error)})

    try:
        for entry in twins.twin_rows(netlist):
            p, n = entry["pair"].split("/")
            rows.append({"item": entry["pair"], "value": f"{entry['difference'] * 1e15:.3f}",
                         "limit": f"{entry['tolerance'] * 1e15:.3f}", "unit": "fF",
                         "verdict": entry["verdict"],
                         "note": f"{p} {entry['c_p'] * 1e15:.3f} fF, {n} {entry['c_n'] * 1e15:.3f} fF"})
    except MeasureError as error:
        rows.append({"item": "twin capacitance", "verdict": "error", "note": str(error)})
    return rows


# ------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------
def coil_inductance(path):
    text = Path(path).read_text()
    found = re.search(r"(?im)^\.param\s+lcoil\s*=\s*(\S+)", text)
    value = found and twins.spice_number(found.group(1))
    if not value:
        raise MeasureError(f"{path}: no lcoil parameter")
    return value


FIGURE = re.compile(r"\b([a-z]\w*) ?= ?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf)(?![\w.])", re.I)


def figures(text):
    """Figures as the bench prints them (one a line) or as signoff sums them up (a=1, b=2)."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def tank_rows(log_text, status, coil_path):
    values, rows = figures(log_text), []

    inductance = coil_inductance(coil_path)
    rows.append({"item": "coil inductance", "value": f"{inductance * 1e9:g}",
                 "limit": f">= {L_MINIMUM * 1e9:g}", "unit": "nH",
                 "verdict": "pass" if inductance >= L_MINIMUM else "fail", "note": "spice/tank_coil.sp"})

    low, high = F_TANK * (1 - F_MARGIN), F_TANK * (1 + F_MARGIN)
    if "f0_ghz" in values:
        f0 = values["f0_ghz"] * 1e9
        rows.append({"item": "Im(Y) zero crossing", "value": f"{f0 / 1e9:.4f}",
                     "limit": f"{low / 1e9:.4f} to {high / 1e9:.4f}", "unit": "GHz",
                     "verdict": "pass" if low <= f0 <= high else "fail",
                     "note": f"{100 * (f0 / F_TANK - 1):+.2f} % from {F_TANK / 1e9:.2f} GHz"})
    else:
        rows.append({"item": "Im(Y) zero crossing", "verdict": "error", "note": "not measured"})
    if "g0_ms" in values:
        rows.append({"item": "Re(Y) at the crossing", "value": f"{values['g0_ms']:.3f}", "unit": "mS",
                     "note": "one side, differential drive"})

    for frequency in RF_STEPS:
        name = f"cg_{frequency / 1e9:.2f}".replace(".", "p") + "_db"
        entry = {"item": f"conversion gain at {frequency / 1e9:.2f} GHz", "unit": "dB",
                 "note": f"LO {(frequency - F_IF) / 1e9:.2f} GHz"}
        if name in values:
            entry["value"] = f"{values[name]:.3f}"
        else:
            entry |= {"verdict": "error", "note": entry["note"] + ", not measured"}
        rows.append(entry)

    if "bw_1db_ghz" in values:
        open_ends = [side for side, key in (("low", "bw_low_found"), ("high", "bw_high_found"))
                     if values.get(key) != 1]
        note = f"{values['bw_low_ghz']:.3f} to {values['bw_high_ghz']:.3f} GHz"
        if len(open_ends) == 2:
            note += ", both edges lie beyond the sweep, so the band is at least this"
        elif open_ends:
            note += f", the {open_ends[0]} edge lies beyond the sweep, so the band is at least this"
        rows.append({"item": "peak conversion gain", "value": f"{values['cg_peak_db']:.3f}", "unit": "dB",
                     "note": f"at {values['f_peak_ghz']:.2f} GHz"})
        rows.append({"item": "1 dB bandwidth", "value": f"{values['bw_1db_ghz']:.3f}", "unit": "GHz",
                     "note": note})
    else:
        rows.append({"item": "1 dB bandwidth", "verdict": "error", "note": "not measured"})

    errors = [line.strip() for line in log_text.splitlines() if re.search(r"\berror\b", line, re.I)]
    for line in errors:
        rows.append({"item": "run", "verdict": "error", "note": line})
    if status != 0 and not errors:
        rows.append({"item": "run", "verdict": "error", "note": f"signoff sim exited with {status}"})
    return rows


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="records under runs/")
    commands = parser.add_subparsers(dest="record", required=True)

    layout = commands.add_parser("layout")
    layout.add_argument("gds")
    layout.add_argument("netlist")
    layout.add_argument("output")
    layout.add_argument("--command", default="make layout-report")

    tank = commands.add_parser("tank")
    tank.add_argument("log")
    tank.add_argument("status", type=int)
    tank.add_argument("output")
    tank.add_argument("--command", default="make tank")
    tank.add_argument("--simulated", required=True)
    args = parser.parse_args(argv)

    name = Path(args.output).name
    header = [f"{name}  written by measure/records.py", f"command: {args.command}", f"commit: {commit()}"]
    if args.record == "layout":
        header.append(f"layout: {args.gds}, extracted netlist: {args.netlist}")
        rows = layout_rows(args.gds, args.netlist)
    else:
        log_path = Path(args.log)
        text = log_path.read_text(errors="replace") if log_path.is_file() else f"error: {log_path} missing"

        # after a failure signoff sums up nothing, so take what the bench printed
        for path in re.findall(r"see (\S+command\.log)", text):
            if Path(path).is_file():
                text += "\n" + Path(path).read_text(errors="replace")

        said = re.search(r"(?m)^.*\b(?:Schematic|Extracted)\b.*\bruns in\b.*$", text)
        header.append(f"simulated: {args.simulated}, corner tt" + (f" ({said.group(0).strip()})" if said else ""))
        rows = tank_rows(text, args.status, ROOT / "spice/tank_coil.sp")

    write(args.output, header, rows)
    failed = [entry for entry in rows if entry.get("verdict") in ("fail", "error")]
    for entry in failed:
        print(f"{entry['item']}: {entry['verdict']} {entry.get('note', '')}", file=sys.stderr)
    print(f"{args.output}: {len(rows)} rows, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
