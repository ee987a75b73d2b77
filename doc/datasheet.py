#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet.py  datasheet and plots from the records
# ------------------------------------------------------------------
import csv
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
IMAGES = ROOT / "doc/img"
OUTPUT = ROOT / "doc/datasheet.rst"

# what each bench simulates, for the netlist column
NETLIST = {
    "main": "extracted core, schematic neighbours",
    "cal": "extracted core, schematic neighbours",
    "cal_offset": "extracted core, schematic neighbours",
    "trim": "extracted core, schematic neighbours",
    "cmfb": "extracted core, schematic neighbours",
    "noise": "extracted core, schematic neighbours (estimate)",
    "model": "model, fitted to block runs",
    "sar_bench": "RTL (Verilator, Icarus)",
    "sar_flow": "routed netlist with parasitics",
    "core": "extracted core, schematic neighbours",
    "lo_path": "LO path schematic into two extracted cores",
    "iq": "extracted core in both channels, schematic neighbours and LO path",
    "iq_cal": "extracted core in both channels, schematic neighbours and LO path",
}

PINS = [
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "ground", ""),
    ("rf_p, rf_n", "input", "RF, 100 ohm differential source, AC coupled"),
    ("lo_p, lo_n", "input", "LO, 0 dBm from 100 ohm differential, AC coupled"),
    ("if_p, if_n", "output", "IF, 200 fF load each"),
    ("iref", "input", "reference current, 50 uA drawn from vdd"),
    ("clk", "input", "calibration clock, 50 MHz"),
    ("stop", "output", "calibration done, holds the comparator clock off"),
    ("comp", "output", "comparator decision, for test"),
    ("sign, half, m0 to m4", "internal", "trim code from the offset search"),
]


PAIR_PINS = [
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "ground", ""),
    ("rf_p, rf_n", "input", "RF, shared by both channels, 100 ohm differential source"),
    ("lo_p, lo_n", "input", "LO into the polyphase, 0 dBm from 100 ohm differential"),
    ("ifi_p, ifi_n", "output", "IF of channel I, 200 fF load each"),
    ("ifq_p, ifq_n", "output", "IF of channel Q, leads channel I by 90 degrees for RF above the LO"),
    ("iref", "input", "reference current of both channels, 50 uA drawn from vdd"),
    ("irefl", "input", "reference current of the LO path, 50 uA drawn from vdd"),
    ("rst_n", "input", "reset of both offset searches, low for the start-up wait"),
    ("clk", "input", "calibration clock of both channels, 50 MHz"),
    ("stopi, stopq", "output", "calibration done of each channel"),
    ("compi, compq", "output", "comparator decision of each channel, for test"),
    ("signi, halfi, mi0 to mi4", "internal", "trim code of channel I"),
    ("signq, halfq, mq0 to mq4", "internal", "trim code of channel Q"),
]


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def read_record(path):
    """Header lines and rows of a CSV record under runs/."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"datasheet: {path.relative_to(ROOT)} is missing")
    lines = path.read_text().splitlines()
    header = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        sys.exit(f"datasheet: {path.relative_to(ROOT)} has no rows")
    return header, rows


def header_value(header, key):
    for line in header:
        if line.startswith(f"{key}:"):
            return line.split(":", 1)[1].strip()
    return "not recorded"


def signoff_run(name):
    folder = RUNS / "signoff" / name
    try:
        run = json.loads((folder / "run.json").read_text())
        values = list(csv.DictReader((folder / "values.csv").read_text().splitlines()))
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet: no sign-off record of {name} ({error})")
    return run, values


CONFIG_FILES = {
    "loifmixer": ("signoff/loifmixer.limits.toml", "signoff/loifmixer.toml"),
    "mixer_core": ("signoff/mixer_core.limits.toml", "signoff/mixer_core.toml"),
    "loifmixer_iq": ("signoff/loifmixer_iq.limits.toml", "signoff/loifmixer_iq.toml"),
}

# figures of the crossings records, in table order
CROSSING_FIGURES = ("port_min_mv", "port_max_mv", "quad_error_deg", "drive_rejection_db",
                    "buffer_power_mw")
IQ_CROSSING_FIGURES = {
    "iq": ("cg_i_db", "cg_q_db", "image_rejection_db", "phase_error_deg", "gain_imbalance_db",
           "supply_rejection_i_db", "supply_rejection_q_db", "lo_amplitude_mv",
           "quad_deviation_pct", "loop_margin_mv"),
    "iq_cal": ("cycles_i", "cycles_q", "residual_i_mv", "residual_q_mv"),
}


def rows_of(path):
    return {row["name"]: row for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])}


def limits():
    """Every row of both configurations, locked and project, by name."""
    rows = {}
    for files in CONFIG_FILES.values():
        for path in files:
            rows |= rows_of(path)
    return rows


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
def rst_table(columns, rows):
    widths = [max(len(str(c)), *(len(str(r[i])) for r in rows)) for i, c in enumerate(columns)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()  # noqa: E731
    return [rule, line(columns), rule, *(line(r) for r in rows), rule]


def worst(row, entries):
    numbers = [(float(e["value"]), e["where"]) for e in entries]
    if "min" in row:
        value, where = min(numbers)
    elif "max" in row:
        value, where = max(numbers)
    else:
        low, high = min(numbers)[0], max(numbers)[0]
        return f"{low:.4g} to {high:.4g}", "range"
    return f"{value:.4g}", where


def worst_entry(row, entries):
    """Entry that is worst for the row: least against a minimum, greatest
    against a maximum, largest in size for a printed row. The first in
    sample order wins a tie."""
    if not entries:
        raise ValueError(f"no entries for {row.get('name', 'a row')}")
    if "min" in row:
        key = lambda entry: float(entry["value"])  # noqa: E731
    elif "max" in row:
        key = lambda entry: -float(entry["value"])  # noqa: E731
    else:
        key = lambda entry: -abs(float(entry["value"]))  # noqa: E731
    return min(entries, key=key)


def sample_name(entry):
    return f"{entry['corner']} sample {entry['sample']}"


def by_sample(rows):
    """Record rows grouped by corner and sample, in sample order."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], int(row["sample"])), []).append(row)
    return dict(sorted(groups.items()))


def record_figures(spec):
    """Rows of the records run, each with its worst sample and the sign-off's worst at the same corner."""
    header, rows = read_record(RUNS / "datasheet_figures.csv")
    _, signed = signoff_run("loifmixer")
    by_row = {}
    for entry in rows:
        by_row.setdefault(entry["row"], []).append(entry)

    table = []
    for name, entries in by_row.items():
        row = spec.get(name, {"name": name})
        picked = worst_entry(row, entries)
        corner = picked["corner"]
        judged = []
        for entry in signed:
            parts = entry["where"].split()
            if entry["row"] == name and parts[0] == corner and len(parts) == 3:
                judged.append({"value": entry["value"], "corner": parts[0], "sample": parts[2]})
        other = worst_entry(row, judged) if judged else None
        table.append((name, f"{float(picked['value']):.4g}", picked["unit"],
                      "stretch" if row.get("stretch") else bound(row), sample_name(picked),
                      f"{float(other['value']):.4g} ({sample_name(other)})" if other else "not in the record"))
    return header, table


def worst_sample(spec, name):
    """Corner and sample of the records run that is worst on one row."""
    _, rows = read_record(RUNS / "datasheet_figures.csv")
    entries = [entry for entry in rows if entry["row"] == name]
    if not entries:
        sys.exit(f"datasheet: runs/datasheet_figures.csv has no {name} row")
    picked = worst_entry(spec.get(name, {}), entries)
    return picked["corner"], int(picked["sample"])


def bound(row):
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "printed"


def results_table(name, spec):
    run, values = signoff_run(name)
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)

    table = []
    for row_name, entries in by_row.items():
        row = spec.get(row_name, {})
        value, where = worst(row, entries)
        bench = row.get("figure", ".").split(".")[0]
        kind = "stretch" if row.get("stretch") else bound(row)
        table.append((row_name, value, entries[0]["unit"], kind, where, NETLIST.get(bench, "extracted core")))
    names = set(name for path in CONFIG_FILES[name] for name in rows_of(path))
    missing = sorted(names - set(by_row))
    return run, table, missing


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------
def save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)
    return f"img/{name}"


def plot_gain():
    header, rows = read_record(RUNS / "tank.csv")
    points = [(float(r["item"].split()[-2]), float(r["value"])) for r in rows
              if r["item"].startswith("conversion gain at") and r["value"]]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot([p[0] for p in points], [p[1] for p in points], "o-")
    axis.set_xlabel("RF frequency (GHz), IF 20 MHz")
    axis.set_ylabel("Conversion gain (dB)")
    axis.grid(True)
    return save(figure, "gain_vs_rf.png"), header, rows


def plot_calibration(sample):
    header, rows = read_record(RUNS / "cal_sequence.csv")
    rows = by_sample(rows).get(sample)
    if not rows:
        sys.exit(f"datasheet: runs/cal_sequence.csv has no {sample[0]} sample {sample[1]}")
    time = [float(r["time_ns"]) for r in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.step(time, [float(r["offset_mv"]) for r in rows], where="pre")
    top.set_ylabel("IF offset (mV)")
    top.set_title(f"cal, {sample[0]} sample {sample[1]}", fontsize=9)
    top.grid(True)
    signed = [(-1 if int(r["sign"]) else 1) * int(r["mag"]) for r in rows]
    bottom.step(time, signed, where="pre", label="code (sign x mag)")
    bottom.step(time, [10 * int(r["done"]) for r in rows], where="pre", label="done x 10")
    bottom.step(time, [5 * int(r["rst_n"]) for r in rows], where="pre", label="rst_n x 5")
    bottom.set_xlabel("Time (ns)")
    bottom.set_ylabel("Code")
    bottom.legend(fontsize=7)
    bottom.grid(True)
    return save(figure, "cal_sequence.png"), header, rows


def plot_trim():
    header, rows = read_record(RUNS / "trim_codes.csv")
    samples = by_sample(rows)
    figure, axis = plt.subplots(figsize=(5, 3))
    for (corner, sample), entries in samples.items():
        axis.plot([int(r["code"]) for r in entries], [float(r["offset_mv"]) for r in entries], "o-",
                  label=f"{corner} sample {sample}")
    axis.set_xlabel("Trim code (positive injects into if_n)")
    axis.set_ylabel("IF offset (mV)")
    axis.legend(fontsize=7)
    axis.grid(True)
    return save(figure, "trim_codes.png"), header, samples


def plot_spectrum(sample):
    header, rows = read_record(RUNS / "main_spectrum.csv")
    rows = by_sample(rows).get(sample)
    if not rows:
        sys.exit(f"datasheet: runs/main_spectrum.csv has no {sample[0]} sample {sample[1]}")
    frequency = [float(r["frequency_mhz"]) for r in rows]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.vlines(frequency, -160, [float(r["amplitude_dbv"]) for r in rows])
    axis.set_ylim(-140, 0)
    axis.set_title(f"main, {sample[0]} sample {sample[1]}", fontsize=9)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("IF differential (dBV peak)")
    axis.grid(True)
    return save(figure, "if_spectrum.png"), header, rows


def plot_iq_mismatch():
    """Image rejection of every seed of the mismatch record, against its row."""
    header, rows = read_record(RUNS / "iq_mismatch.csv")
    measured = [r for r in rows if r["status"] == "measured"]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot([int(r["seed"]) for r in measured], [float(r["image_rejection_db"]) for r in measured],
              "o")
    axis.axhline(30, color="red", linestyle="--", label="project row, 30 dB")
    axis.set_xlabel("Mismatch seed, iq at tt")
    axis.set_ylabel("Image rejection (dB)")
    axis.set_xticks(range(1, len(rows) + 1, 2))
    axis.legend(fontsize=7)
    axis.grid(True)
    return save(figure, "iq_image_rejection.png"), header, rows


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------
def heading(text, mark):
    return [text, mark * len(text), ""]


TWO_TONE_CORNERS = ("tt", "ss_cold", "ff_hot")


def two_tone_table():
    """Two-tone and model IIP3 of each corner's record."""
    table = []
    for corner in TWO_TONE_CORNERS:
        header, rows = read_record(RUNS / f"two_tone_{corner}.csv")
        found = {row["item"]: row for row in rows}

        def value(item):
            row = found.get(item)
            return row["value"] if row and row["value"] else "not measured"

        table.append((corner, f"{value('as built: IIP3, two-tone')} dBm", f"{value('IIP3, model')} dBm",
                      f"{value('IIP3, model less two-tone')} dB", value("as built: IM3 slope"),
                      record_line(header)))
    return table


def record_line(header):
    return f"{header_value(header, 'command')} at commit {header_value(header, 'commit')}"


def signoff_caption(name, run):
    """Opening of the sentence that introduces a configuration's sign-off table."""
    return [f"The table below is the sign-off of signoff/{name}.toml ({run['command']},",
            f"commit {run['commit']}, verdict SIGNOFF {run['verdict']})"]


def crossing_table(record, names, bench=None):
    """Figures at each crossing and sample of a crossings record, of one bench or all."""
    header, rows = read_record(RUNS / record)
    table = []
    for row in rows:
        if bench and row["bench"] != bench:
            continue
        figures = dict(item.split("=", 1) for item in row["figures"].split("; ") if "=" in item)
        samples = sorted({key.split("@")[1] for key in figures})
        for sample in samples or ["-"]:
            values = [figures.get(f"{name}@{sample}", "") for name in names]
            table.append((row["crossing"], sample, *(f"{float(v):.4g}" if v else "none"
                                                    for v in values), row["status"]))
    return header, table


def lo_path_crossings():
    return crossing_table("crossings_lo_path.csv", CROSSING_FIGURES)


def psr_offset_table():
    header, rows = read_record(RUNS / "iq_psr_offset.csv")
    names = ("offset_before_i_mv", "code_i", "code_q", "residual_i_mv", "residual_q_mv",
             "supply_rejection_i_db", "supply_rejection_q_db")
    return header, [(r["corner"], *(r[name] or "none" for name in names), r["status"]) for r in rows]


def main():
    spec = limits()
    out = ["loifmixer datasheet", "===================", "",
           ".. Generated by doc/datasheet.py from the records under runs/ and the",
           "   sign-off configurations. Edit the generator or rerun the records.", ""]

    # description
    out += heading("1. Description", "-")
    out += ["loifmixer is a double-balanced 5.5 GHz down-conversion mixer on IHP SG13G2",
            "(sg13_lv MOS, 1.2 V) that nulls its own IF DC offset at start-up. Tank coils",
            "from the transconductor drains to VDD and from the quad sources to ground",
            "give each stage the whole supply, and cmim couplers carry the RF current",
            "between them. A StrongARM comparator and a successive-approximation search",
            "set a 6-bit sign-magnitude pMOS current DAC on the IF nodes in six clock",
            "cycles after reset.", ""]

    # pinout
    out += heading("2. Pinout", "-")
    out += ["The ports of the top level (spice/loifmixer.sp) are listed below.", ""]
    out += rst_table(("Pin", "Type", "Function"), PINS) + [""]

    # operating conditions
    out += heading("3. Operating conditions", "-")
    out += ["Every figure of section 4 is held at the three corners below. The",
            "crossings of these ranges were run once outside the sign-off",
            "(runs/crossings.csv).", ""]
    corners = tomllib.loads((ROOT / "signoff/loifmixer.limits.toml").read_text())["corner"]
    out += rst_table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"),
                     [(c["name"], c["process"], f"{c['vdd']:.2f}", c["temp"], c.get("res", "typ"))
                      for c in corners]) + [""]
    out += ["The main bench drives RF at 5.50 GHz and -30 dBm and the LO at 5.48 GHz and",
            "0 dBm, both from 100 ohm differential sources, loads each IF node with",
            "200 fF, and puts a 10 mV, 30 MHz tone on VDD.", ""]
    out += ["With VDD and the reference current steady, the start-up time is 20 ns from",
            "a valid LO, and reset must be held low for at least that long. The",
            "common-mode loop runs fast while reset is low and recovers from the LO start",
            "within it. After power-up, reset must be held for 100 ns from valid VDD,",
            "reference current and LO, which the DAC bias needs. Every bench reads its",
            "figures from reset release, and the main bench analyses 100 ns from there.", ""]

    # results
    out += heading("4. Results", "-")
    run, table, missing = results_table("loifmixer", spec)
    caption = signoff_caption("loifmixer", run)
    out += [caption[0], caption[1] + ". Each value is the",
            "worst over the corners and mismatch samples that the row names, and the",
            "netlist column says what was simulated.", ""]
    out += rst_table(("Row", "Worst", "Unit", "Limit", "Where", "Netlist"), table) + [""]
    if missing:
        out += ["These rows gave no value in that run: " + ", ".join(missing) + ".", ""]

    core_run, core_table, _ = results_table("mixer_core", spec)
    out += ["The drawn core alone was signed off by signoff/mixer_core.toml in the same run",
            f"(verdict SIGNOFF {core_run['verdict']}).", ""]
    out += rst_table(("Row", "Worst", "Unit", "Limit", "Where", "Netlist"), core_table) + [""]

    out += ["The two-tone IIP3 of the extracted core is a record outside the sign-off,",
            "made at each corner with tones of -35, -30 and -25 dBm at 5.52 and 5.54 GHz.",
            "The table sets it beside the model's IIP3 from the model bench at the same",
            "corner. The model must agree within 1 dB.", ""]
    out += rst_table(("Corner", "Two-tone", "Model", "Model less two-tone", "IM3 slope", "Record"),
                     two_tone_table()) + [""]

    header, table = record_figures(spec)
    out += ["The curves of sections 6 to 8 come from one run of cal, main and trim_codes",
            f"with two mismatch samples ({record_line(header)}). The rows that run",
            "gave are listed below, each as the worst of its samples, beside the worst",
            "of the same corner in the sign-off above.", ""]
    out += rst_table(("Row", "Worst", "Unit", "Limit", "Where", "Sign-off"), table) + [""]

    # gain against frequency
    image, header, rows = plot_gain()
    band = next((r for r in rows if r["item"] == "1 dB bandwidth"), None)
    out += heading("5. Gain against RF frequency", "-")
    out += ["Conversion gain of the extracted core at tt with the IF held at 20 MHz is",
            f"plotted below ({record_line(header)}).",
            f"The 1 dB band is {band['note'] if band else 'not recorded'}.", "",
            f".. image:: {image}", ""]

    # calibration
    corner, sample = worst_sample(spec, "residual_offset")
    image, header, rows = plot_calibration((corner, sample))
    out += heading("6. Calibration timing", "-")
    out += ["Supply, reference current and LO are valid at 3 ns and reset is held for",
            "the 100 ns power-up time. The search then takes one decision per 20 ns clock cycle and",
            "raises done at the sixth falling edge. The sequence below is the cal bench",
            f"at {corner}, mismatch sample {sample}, on the extracted core, the sample with the",
            f"larger residual ({record_line(header)}).", "",
            f".. image:: {image}", ""]

    # trim
    image, header, samples = plot_trim()
    names = " and ".join(f"{corner} sample {sample}" for corner, sample in samples)
    out += heading("7. IF offset against trim code", "-")
    out += ["The IF offset at 13 trim codes with the LO running and RF off, on the",
            f"extracted core, is plotted below for {names} ({record_line(header)}).", "",
            f".. image:: {image}", ""]

    # spectrum
    corner, sample = worst_sample(spec, "supply_rejection")
    image, header, rows = plot_spectrum((corner, sample))
    out += heading("8. IF spectrum", "-")
    out += [f"The differential IF spectrum of the main bench at {corner}, mismatch sample {sample},",
            "the sample with the lower supply rejection, shows the 20 MHz IF and the",
            f"30 MHz supply tone on the bins of the 100 ns window ({record_line(header)}).", "",
            f".. image:: {image}", ""]

    # layout
    header, rows = read_record(RUNS / "layout.csv")
    figures = core_run.get("figures", {})
    area = next((v for k, v in figures.items() if "area" in k), None)
    out += heading("9. Layout and area", "-")
    out += [f"The drawn core (layout/mixer_core.py) covers {area:,.0f} um2, the figure of the "
            f"sign-off of signoff/mixer_core.toml at commit {core_run['commit']}." if area else
            "The sign-off record holds no area.", "",
            "The kit rules that the project measures itself and the twin wiring",
            f"capacitances come from {record_line(header)}.", ""]
    out += rst_table(("Item", "Value", "Limit", "Unit", "Verdict"),
                     [(r["item"], r["value"], r["limit"], r["unit"], r["verdict"]) for r in rows]) + [""]
    out += [".. image:: img/mixer_core.png", ""]

    # I/Q pair
    iq_run, iq_table, iq_missing = results_table("loifmixer_iq", spec)
    out += heading("10. I/Q pair", "-")
    out += ["loifmixer_iq puts two channels, I and Q, on shared RF pins and one LO path.",
            "One bias generator serves both channels, so both transconductors take",
            "their current from one replica and one mirror chain. Each channel holds",
            "the single channel's comparator, DAC, common-mode loop, core and coils and",
            "trims its own offset, and both searches run on one clock. The LO path of",
            "section 11 drives channel I from ph0 and ph180 and channel Q from ph90 and",
            "ph270. For RF above the LO, ifq leads ifi by 90 degrees.", ""]
    out += ["The ports of the pair's top level (spice/loifmixer_iq.sp) are listed below.", ""]
    out += rst_table(("Pin", "Type", "Function"), PAIR_PINS) + [""]
    caption = signoff_caption("loifmixer_iq", iq_run)
    out += [caption[0], caption[1] + ". Its iq bench runs",
            "the pair at code zero as the main bench runs the single channel, its iq_cal",
            "bench runs both offset searches, and its lo_path bench drives the LO ports",
            "of two extracted cores. The quad current row compares each channel with the",
            "single channel run on the same seed at the same corner.", ""]
    out += rst_table(("Row", "Worst", "Unit", "Limit", "Where", "Netlist"), iq_table) + [""]
    if iq_missing:
        out += ["These rows of the configuration gave no value in that run: "
                + ", ".join(iq_missing) + ".", ""]

    image, header, rows = plot_iq_mismatch()
    measured = [r for r in rows if r["status"] == "measured"]
    if measured:
        low = min(measured, key=lambda r: float(r["image_rejection_db"]))
        phase = max(measured, key=lambda r: float(r["phase_error_deg"]))
        gain = max(measured, key=lambda r: float(r["gain_imbalance_db"]))
        out += [f"Over {len(rows)} mismatch seeds of iq at tt, extracted core in both channels",
                f"({record_line(header)}),",
                f"{len(measured)} gave their figures. The image rejection is least at seed",
                f"{low['seed']} ({float(low['image_rejection_db']):.4g} dB), the phase error is",
                f"largest at seed {phase['seed']} ({float(phase['phase_error_deg']):.3g} degrees),",
                f"and the gain imbalance at seed {gain['seed']}",
                f"({float(gain['gain_imbalance_db']):.3g} dB). Every seed is plotted below.", "",
                f".. image:: {image}", ""]
    else:
        out += [f"No seed of the mismatch record ({record_line(header)}) gave its figures.", ""]

    header, table = psr_offset_table()
    out += ["With 38 mV planted in channel I, both channels searched and the pair run",
            "at the found codes as pins, the supply rejection of each channel is listed",
            "below for the nominal die at each corner, extracted core in both channels",
            f"({record_line(header)}).", ""]
    out += rst_table(("Corner", "Offset I (mV)", "Code I", "Code Q", "Residual I (mV)",
                      "Residual Q (mV)", "Rejection I (dB)", "Rejection Q (dB)", "Status"),
                     table) + [""]

    header, table = crossing_table("crossings_iq_iq_cal.csv", IQ_CROSSING_FIGURES["iq"], "iq")
    out += ["iq and iq_cal were also run at the four crossings with both mismatch",
            "samples, extracted core in both channels",
            f"({header_value(header, 'written by')} at commit {header_value(header, 'commit')}).", ""]
    out += rst_table(("Crossing", "Sample", "CG I (dB)", "CG Q (dB)", "Image (dB)",
                      "Phase (deg)", "Gain (dB)", "PSR I (dB)", "PSR Q (dB)", "LO (mV)",
                      "Quad dev. (%)", "Loop (mV)", "Status"), table) + [""]
    _, table = crossing_table("crossings_iq_iq_cal.csv", IQ_CROSSING_FIGURES["iq_cal"], "iq_cal")
    out += ["The calibration of both channels at the same crossings is listed below.", ""]
    out += rst_table(("Crossing", "Sample", "Cycles I", "Cycles Q", "Residual I (mV)",
                      "Residual Q (mV)", "Status"), table) + [""]

    # LO path of the pair
    out += heading("11. LO path of the I/Q pair", "-")
    out += ["lo_polyphase, two RC stages of rppd and cmim with poles at 4.7 and 6.2 GHz,",
            "turns the LO into four phases of about 0.25 V. lo_buffer steers a tail",
            "current mirrored from the LO path's own 50 uA reference in one nMOS pair",
            "for I and one for Q, each drain tuned by an off-core 6 nH coil of Q 10 and",
            "coupled into its quad port, which 1 kohm of rppd de-Qs. The drive therefore",
            "follows the tail current and the tank rather than VDD. Its rows (quad_drive,",
            "quadrature_error and the printed drive figures) are in the table of",
            "section 10.", ""]
    header, table = lo_path_crossings()
    out += ["lo_path was also run at the four crossings with both mismatch samples",
            f"({header_value(header, 'written by')} at commit {header_value(header, 'commit')}).", ""]
    out += rst_table(("Crossing", "Sample", "Port min (mV)", "Port max (mV)", "Quad error (deg)",
                      "Tone rejection (dB)", "Power (mW)", "Status"), table) + [""]

    OUTPUT.write_text("\n".join(out))
    print(f"datasheet: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
