# ------------------------------------------------------------------
# records.py  layout and tank records under runs/
# ------------------------------------------------------------------
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import antenna, rules, twins
from measure.two_tone import LEVELS_DBM, level_tag
from measure.bench import CAL_VECTORS, CODE_PINS, GAIN_VECTORS, WINDOW, check_stop, supply_level
from measure.calibration import offset_mv
from measure.spectrum import amplitude
from measure.waveform import MeasureError, read_table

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


def write(path, header, rows, columns=COLUMNS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for entry in rows:
            writer.writerow({key: entry.get(key, "") for key in columns})


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def layout_rows(gds, netlist, antenna_folder, kit_python=None):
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

    try:
        rows += antenna.rows(antenna.run(gds, antenna_folder, python=kit_python))
    except MeasureError as error:
        rows.append({"item": "antenna", "verdict": "error", "note": str(error)})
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

    return rows + run_errors(log_text, status, "run")


# ------------------------------------------------------------------
# Loop range with a raised LO drive
# ------------------------------------------------------------------
DRIVE_ITEMS = (("lo_port_mv", "LO fundamental at each quad port", "mV", None),
               ("vb_lo_v", "vb_lo", "V", None),
               ("ota_margin_mv", "loop output distance from triode", "mV", (">=", 30.0)),
               ("phase_margin_deg", "loop phase margin, worst state", "deg", (">=", 45.0)),
               ("cm_settle_pct", "IF common-mode error 20 ns after LO start", "%", ("<=", 3.0)))


def drive_rows(text, status):
    """cmfb's figures with the LO raised, each against the limit it is held to."""
    values, rows = figures(text), []
    for name, item, unit, limit in DRIVE_ITEMS:
        if name not in values:
            rows.append({"item": item, "verdict": "error", "note": f"{name} not printed"})
            continue
        entry = {"item": item, "value": number(values[name]), "unit": unit}
        if limit:
            sense, bound = limit
            met = values[name] >= bound if sense == ">=" else values[name] <= bound
            entry |= {"limit": f"{sense} {bound:g}", "verdict": "pass" if met else "fail"}
        rows.append(entry)

    # signoff sim exits 1 when a row misses, which the raised drive is run to show
    missed = re.findall(r"(?m)^row (\w+), missed\b", text)
    if status == 1 and missed and not re.search(r"\berror\b", text, re.I):
        rows.append({"item": "run", "note": f"signoff sim exited with 1, row {', '.join(missed)} missed"})
        return rows
    return rows + run_errors(text, status, "run")


# ------------------------------------------------------------------
# Two-tone IIP3
# ------------------------------------------------------------------
def sim_output(log):
    """What signoff sim printed, with the bench's own output after a failure,
    since signoff then sums up nothing."""
    log = Path(log)
    text = log.read_text(errors="replace") if log.is_file() else f"error: {log} missing"
    for path in re.findall(r"see (\S+command\.log)", text):
        if Path(path).is_file():
            text += "\n" + Path(path).read_text(errors="replace")
    return text


def run_text(folder, name):
    """signoff sim's output for one bench, and its exit status."""
    folder = Path(folder)
    text, status = sim_output(folder / f"{name}.log"), folder / f"{name}.status"
    try:
        code = int(status.read_text().strip())
    except (OSError, ValueError):
        code = None
    return text, code


def run_errors(text, status, item):
    rows = [{"item": item, "verdict": "error", "note": line.strip()}
            for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 and not rows:
        rows.append({"item": item, "verdict": "error",
                     "note": "no exit status" if status is None else f"signoff sim exited with {status}"})
    return rows


SLOPE_RANGE = (2.5, 3.5)
AGREEMENT_DB = 1.0
TWO_TONE_ITEMS = (("if_low", "IF tone at 40 MHz", "differential peak"),
                  ("if_high", "IF tone at 60 MHz", "differential peak"),
                  ("im3_low", "IM3 at 20 MHz", "differential peak"),
                  ("im3_high", "IM3 at 80 MHz", "differential peak"),
                  ("cm_beat", "IF common mode at the 20 MHz beat", "peak"),
                  ("vb_lo_beat", "vb_lo at the 20 MHz beat", "peak"))


def two_tone_variant_rows(tone, variant, title):
    """Rows of one variant of the two-tone bench, prefix variant in its figure names."""
    rows = []
    for level in LEVELS_DBM:
        tag = level_tag(level)
        for name, item, note in TWO_TONE_ITEMS:
            entry = {"item": f"{title}: {item}, {level:g} dBm a tone", "unit": "mV", "note": note}
            value = tone.get(f"{variant}{name}_{tag}_mv")
            entry |= {"value": f"{value:.4g}"} if value is not None else {"verdict": "error",
                                                                          "note": "not measured"}
            rows.append(entry)
        value = tone.get(f"{variant}iip3_{tag}_dbm")
        if value is not None:
            rows.append({"item": f"{title}: IIP3 from {level:g} dBm a tone", "value": f"{value:.2f}",
                         "unit": "dBm"})

    slope = tone.get(f"{variant}im3_slope")
    if slope is None:
        rows.append({"item": f"{title}: IM3 slope", "verdict": "error", "note": "not measured"})
    else:
        inside = SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]
        rows.append({"item": f"{title}: IM3 slope", "value": f"{slope:.3f}",
                     "limit": f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}", "unit": "dB/dB",
                     "verdict": "pass" if inside else "fail",
                     "note": "3 for a third-order product, so the levels lie in its region"})
    measured = tone.get(f"{variant}iip3_dbm")
    if measured is None:
        rows.append({"item": f"{title}: IIP3, two-tone", "verdict": "error", "note": "not measured"})
    else:
        rows.append({"item": f"{title}: IIP3, two-tone", "value": f"{measured:.2f}", "limit": ">= -8",
                     "unit": "dBm", "verdict": "pass" if measured >= -8 else "fail",
                     "note": "extracted core, fitted over every level with slopes 1 and 3"})
    return rows, measured


def two_tone_rows(folder, corner, held=False):
    """Two-tone record of one corner: the run as it stands and the model, or
    the run beside the same run with vb_lo held."""
    tone_text, tone_status = run_text(folder, "sim")
    # signoff sums up only the first figures, so the bench's own output is read too
    for log in sorted(Path(folder).glob("run/spec/*/*/command.log")):
        tone_text += "\n" + log.read_text(errors="replace")
    tone = figures(tone_text)
    rows, measured = two_tone_variant_rows(tone, "", "as built")
    errors = run_errors(tone_text, tone_status, "two-tone run")
    if held:
        held_rows, _ = two_tone_variant_rows(tone, "held_", "vb_lo held")
        return rows + held_rows + errors

    model_text, model_status = run_text(folder, "model")
    predicted = figures(model_text).get("iip3_dbm")
    if predicted is None:
        rows.append({"item": "IIP3, model", "verdict": "error",
                     "note": f"model bench at {corner} gave no iip3_dbm"})
    else:
        rows.append({"item": "IIP3, model", "value": f"{predicted:.2f}", "unit": "dBm",
                     "note": f"model bench at {corner}, gate over source as the input reference"})
    if measured is not None and predicted is not None:
        gap = predicted - measured
        rows.append({"item": "IIP3, model less two-tone", "value": f"{gap:+.2f}",
                     "limit": f"within +/-{AGREEMENT_DB:g}", "unit": "dB",
                     "verdict": "pass" if abs(gap) <= AGREEMENT_DB else "fail"})
    return rows + errors + run_errors(model_text, model_status, "model run")


# ------------------------------------------------------------------
# Offset yield of the model
# ------------------------------------------------------------------
YIELD_MIN_PCT = 99
YIELD_FIGURES = (("comparator_sigma_mv", "comparator offset sigma", "mV"),
                 ("if_offset_sigma_mv", "IF offset sigma before trim", "mV"),
                 ("dac_unit_mv", "DAC unit at the IF", "mV"))
INSTANCES = re.compile(r"from (\d+) comparators, (\d+) whole circuits and (\d+) DACs .*?"
                       r"mismatch at seed (\S*), then (\d+) model draws at seed (\d+)")


def model_output(folder, corner):
    """signoff sim's output of the model bench at one corner, with the bench's own."""
    folder = Path(folder)
    text, status = run_text(folder, corner)
    log = folder / corner / "spec/model" / corner / "command.log"
    if log.is_file() and str(log) not in text:
        text += "\n" + log.read_text(errors="replace")
    return text, status


def offset_yield_rows(folder, corners):
    rows = []
    for corner in corners:
        text, status = model_output(folder, corner)
        values = figures(text)

        entry = {"corner": corner, "item": "residual within 10 mV", "limit": f">= {YIELD_MIN_PCT}", "unit": "%"}
        if "offset_yield_pct" in values:
            value = values["offset_yield_pct"]
            entry |= {"value": f"{value:.4g}", "verdict": "pass" if value >= YIELD_MIN_PCT else "fail",
                      "note": f"over {values.get('offset_yield_draws', float('nan')):.0f} model draws"}
        else:
            entry |= {"verdict": "error", "note": "no offset_yield_pct"}
        rows.append(entry)

        for name, item, unit in YIELD_FIGURES:
            entry = {"corner": corner, "item": item, "unit": unit}
            if name in values:
                entry["value"] = f"{values[name]:.4g}"
            else:
                entry |= {"verdict": "error", "note": f"no {name}"}
            rows.append(entry)

        found = INSTANCES.search(text)
        if found:
            comparators, circuits, dacs, seed, draws, draw_seed = found.groups()
            rows.append({"corner": corner, "item": "instances behind the sigmas",
                         "value": f"{comparators} comparators, {circuits} circuits, {dacs} DACs",
                         "note": (f"mismatch seed {seed}" if seed else "no mismatch seed set")
                                 + f", then {draws} draws at seed {draw_seed}"})
        else:
            rows.append({"corner": corner, "item": "instances behind the sigmas", "verdict": "error",
                         "note": "the bench printed no instance counts"})

        rows += [entry | {"corner": corner} for entry in run_errors(text, status, "model run")]
    return rows


# ------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------
SLOT         = 10e-9
SPECTRUM_MAX = 50
CODE_TAGS    = {"m": -1, "p": 1}


def cal_sequence_rows(path):
    """IF offset over each 10 ns slot and the code at its end."""
    table = read_table(path, required=CAL_VECTORS + CODE_PINS)
    t, vdd = table["time"], supply_level(table)
    rows = []
    for k in range(int(round(t[-1] / SLOT))):
        start, stop = k * SLOT, (k + 1) * SLOT
        level = {name: int(np.interp(stop, t, table[f"v({name})"]) > vdd / 2)
                 for name in ("rst_n", "stop", "sign", "half", "m4", "m3", "m2", "m1", "m0")}
        magnitude = sum(level[f"m{bit}"] << bit for bit in range(5))
        rows.append({"time_ns": f"{stop * 1e9:.0f}",
                     "offset_mv": f"{offset_mv(t, table['v(if_p)'], table['v(if_n)'], start, stop):.3f}",
                     "rst_n": level["rst_n"], "done": level["stop"], "sign": level["sign"],
                     "half": level["half"], "mag": magnitude})
    return rows


def spectrum_rows(path):
    """Differential IF lines on the 10 MHz bins of the main bench's window."""
    table = read_table(path, required=GAIN_VECTORS)
    check_stop(table, path, WINDOW[1])
    signal = table["v(if_p)"] - table["v(if_n)"]
    step = 1 / (WINDOW[1] - WINDOW[0])
    rows = []
    for k in range(1, SPECTRUM_MAX + 1):
        value = amplitude(table["time"], signal, k * step, *WINDOW)
        rows.append({"frequency_mhz": f"{k * step / 1e6:g}", "amplitude_dbv": f"{20 * np.log10(max(value, 1e-12)):.2f}"})
    return rows


def trim_code_rows(text):
    rows = []
    for name, value in figures(text).items():
        found = re.fullmatch(r"offset_([mp])(\d+)_mv", name)
        if found:
            rows.append({"code": CODE_TAGS[found.group(1)] * int(found.group(2)), "offset_mv": f"{value:.3f}"})
    if not rows:
        raise MeasureError("the trim code bench printed no offsets")
    return sorted(rows, key=lambda row: row["code"])


SAMPLE_FOLDER = re.compile(r"(\w+?)_sample_(\d+)")
FIGURE_COLUMNS = ("row", "corner", "sample", "value", "unit")


def sample_runs(folder, bench):
    """(corner, sample, run folder) of every mismatch sample a bench ran, in sample order."""
    runs = []
    for path in sorted((Path(folder) / "spec" / bench).glob("*_sample_*")):
        found = SAMPLE_FOLDER.fullmatch(path.name)
        if found and path.is_dir():
            runs.append((found.group(1), int(found.group(2)), path))
    if not runs:
        raise MeasureError(f"{bench} ran no mismatch sample under {folder}")
    return sorted(runs, key=lambda run: (run[0], run[1]))


def tagged(rows, corner, sample):
    return [{"corner": corner, "sample": sample} | row for row in rows]


def sample_figures(folder):
    """Rows of the records run as signoff judged them, one a corner and sample."""
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for entry in csv.DictReader(path.read_text().splitlines()):
        found = re.fullmatch(r"(\w+) sample (\d+)", entry.get("where") or "")
        if not found:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: unreadable value of {entry.get('row')}: {entry.get('value')!r}") from None
        rows.append({"row": entry["row"], "corner": found.group(1), "sample": int(found.group(2)),
                     "value": f"{value:.6g}", "unit": entry["unit"]})
    if not rows:
        raise MeasureError(f"{path} holds no row of a mismatch sample")
    return rows


def datasheet_records(folder, output, command):
    folder, output = Path(folder), Path(output)
    head = [f"command: {command}", f"commit: {commit()}"]
    written = []

    rows = []
    for corner, sample, path in sample_runs(folder, "cal"):
        rows += tagged(cal_sequence_rows(path / "cal.dat"), corner, sample)
    write(output / "cal_sequence.csv", ["cal_sequence.csv  written by measure/records.py", *head,
          "cal bench, every mismatch sample, extracted core, from cal.dat; "
          "offset is the mean over the 10 ns before time_ns, levels are read at time_ns"],
          rows, ("corner", "sample", "time_ns", "offset_mv", "rst_n", "done", "sign", "half", "mag"))
    written.append("cal_sequence.csv")

    rows = []
    for corner, sample, path in sample_runs(folder, "main"):
        rows += tagged(spectrum_rows(path / "main.dat"), corner, sample)
    write(output / "main_spectrum.csv", ["main_spectrum.csv  written by measure/records.py", *head,
          "main bench measured run, every mismatch sample, extracted core; differential IF peak "
          "amplitude on the bins of the 20 to 120 ns window"],
          rows, ("corner", "sample", "frequency_mhz", "amplitude_dbv"))
    written.append("main_spectrum.csv")

    rows = []
    for corner, sample, path in sample_runs(folder, "trim_codes"):
        log = path / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        rows += tagged(trim_code_rows(log.read_text(errors="replace")), corner, sample)
    write(output / "trim_codes.csv", ["trim_codes.csv  written by measure/records.py", *head,
          "trim_codes bench, every mismatch sample, extracted core, LO running, RF off; offset is "
          "if_p - if_n averaged from 40 to 60 ns, half cell off"],
          rows, ("corner", "sample", "code", "offset_mv"))
    written.append("trim_codes.csv")

    write(output / "datasheet_figures.csv", ["datasheet_figures.csv  written by measure/records.py", *head,
          "rows of the specification that cal and main gave in the same run, one a corner and "
          "mismatch sample, as signoff sim judged them (spec/values.csv)"],
          sample_figures(folder), FIGURE_COLUMNS)
    written.append("datasheet_figures.csv")
    return written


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
    layout.add_argument("--antenna-folder", default="build/antenna")
    layout.add_argument("--kit-python")
    layout.add_argument("--command", default="make layout-report")

    tank = commands.add_parser("tank")
    tank.add_argument("log")
    tank.add_argument("status", type=int)
    tank.add_argument("output")
    tank.add_argument("--command", default="make tank")
    tank.add_argument("--simulated", required=True)

    two_tone = commands.add_parser("two_tone")
    two_tone.add_argument("folder")
    two_tone.add_argument("output")
    two_tone.add_argument("--corner", required=True)
    two_tone.add_argument("--held", action="store_true")
    two_tone.add_argument("--command", default="make two-tone")

    spread = commands.add_parser("offset_yield")
    spread.add_argument("folder")
    spread.add_argument("output")
    spread.add_argument("--corners", nargs="+", required=True)
    spread.add_argument("--command", default="make offset-yield")
    spread.add_argument("--commit", help="commit the runs started from, when it can move before the record")

    drive = commands.add_parser("drive")
    drive.add_argument("log")
    drive.add_argument("status", type=int)
    drive.add_argument("output")
    drive.add_argument("--corner", required=True)
    drive.add_argument("--lo-half", required=True)
    drive.add_argument("--command", default="make cmfb-drive")

    curves = commands.add_parser("datasheet")
    curves.add_argument("folder")
    curves.add_argument("output")
    curves.add_argument("--command", default="make datasheet-records")
    args = parser.parse_args(argv)

    if args.record == "datasheet":
        try:
            written = datasheet_records(args.folder, args.output, args.command)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{args.output}: wrote {', '.join(written)}")
        return 0

    name = Path(args.output).name
    header = [f"{name}  written by measure/records.py", f"command: {args.command}",
              f"commit: {getattr(args, 'commit', None) or commit()}"]
    columns = COLUMNS
    if args.record == "offset_yield":
        header.append("simulated: model bench of signoff/loifmixer.toml, one run a corner, block runs on "
                      "the extracted core with schematic neighbours; the yield is the model's")
        rows = offset_yield_rows(args.folder, args.corners)
        columns = ("corner",) + COLUMNS
    elif args.record == "layout":
        header.append(f"layout: {args.gds}, extracted netlist: {args.netlist}, "
                      f"antenna run: {args.antenna_folder}")
        rows = layout_rows(args.gds, args.netlist, args.antenna_folder, args.kit_python)
    elif args.record == "two_tone":
        bench = "two_tone_held" if args.held else "two_tone"
        simulated = f"extracted core at {args.corner} ({bench} bench beside signoff/mixer_core.toml)"
        if not args.held:
            simulated += f", model bench of signoff/loifmixer.toml at {args.corner}"
        header.append(f"simulated: {simulated}")
        header.append(f"tones 5.52 and 5.54 GHz, LO 5.48 GHz 0 dBm, window {WINDOW[0] * 1e9:g} to "
                      f"{WINDOW[1] * 1e9:g} ns; levels are available power a tone from 100 ohm differential")
        rows = two_tone_rows(args.folder, args.corner, args.held)
    elif args.record == "drive":
        header.append(f"simulated: cmfb bench of signoff/loifmixer.toml at {args.corner}, LO source "
                      f"{args.lo_half} V a half (0.4472 V is 0 dBm), extracted core with schematic "
                      f"neighbours")
        rows = drive_rows(sim_output(args.log), args.status)
    else:
        text = sim_output(args.log)
        said = re.search(r"(?m)^.*\b(?:Schematic|Extracted)\b.*\bruns in\b.*$", text)
        header.append(f"simulated: {args.simulated}, corner tt" + (f" ({said.group(0).strip()})" if said else ""))
        rows = tank_rows(text, args.status, ROOT / "spice/tank_coil.sp")

    write(args.output, header, rows, columns)
    failed = [entry for entry in rows if entry.get("verdict") in ("fail", "error")]
    for entry in failed:
        print(f"{entry['item']}: {entry['verdict']} {entry.get('note', '')}", file=sys.stderr)
    print(f"{args.output}: {len(rows)} rows, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
