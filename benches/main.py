#!/usr/bin/env python3
# ------------------------------------------------------------------
# main.py  main bench, trim search then measured run
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bench import SEARCH_STOP, calibration_figures, emit, main_figures, trim_code  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def expand(path, skip=None):
    """Deck text with project includes inlined and $ROOT resolved.

    Lines that match skip are dropped, at every level of inclusion.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        if skip is not None and skip.match(line):
            continue
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not Path(found.group(1).strip('"')).is_absolute():
            lines.extend(expand(ROOT / found.group(1).strip('"'), skip))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def body(path, skip=None):
    """A deck without its title line and .end, for appending to the header."""
    lines = expand(path, skip)[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def write_spiceinit(work):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}.osdi" for name in OSDI]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(work, name, title, deck_lines, header=None):
    """Run a deck after the sign-off header and netlist.

    header replaces $SIGNOFF_HEADER, so that runs side by side can each
    name their own without touching the environment.
    """
    header = Path(header or os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    deck = [title] + header + netlist + deck_lines + [".end"]
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    with open(work / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (work / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed in {name}, see {work / name}.log")


def code_pins(code, half, channel=""):
    """DC sources for the trim code, on the single channel's pins or on the
    pins of the pair's channel i or q."""
    levels = {f"sign{channel}": code > 0, f"half{channel}": half}
    levels.update({f"m{channel}{k}": (abs(code) >> k) & 1 for k in range(5)})
    return [f"Vpin_{pin} {pin} 0 {{{'vdd' if on else 0}}}" for pin, on in levels.items()]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    write_spiceinit(work)

    # trim search on this sample, steady supply
    search_deck = body(ROOT / "benches/cal.sp") + [".param supply_ramp=0 t_hold=20n"]
    simulate(work, "search", "loifmixer main bench, trim search", search_deck)
    search = calibration_figures(work / "cal.dat", SEARCH_STOP)
    code, sign, half = trim_code(work / "cal.dat")
    if search["cycles"] > 8 or not half:
        raise MeasureError(f"search did not finish: {search['cycles']} cycles, half {half}")

    # measured run, code as pins
    run = body(ROOT / "benches/main_run.sp") + code_pins(code, half)
    simulate(work, "measured", "loifmixer main bench, measured run", run)
    figures = main_figures(work / "main.dat")

    emit("offset_before_mv", search["offset_before_mv"])
    emit("trim_code", code)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
