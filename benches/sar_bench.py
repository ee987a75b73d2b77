#!/usr/bin/env python3
# ------------------------------------------------------------------
# sar_bench.py  offset search logic bench and reset test
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import (bench_result, case_plusargs, dac_plusargs, listed_codes,  # noqa: E402
                           reset_unknowns)
from measure.waveform import MeasureError  # noqa: E402
from model.loifmixer_model import NOMINAL_DAC  # noqa: E402

RTL         = ROOT / "rtl/offset_sar.sv"
BENCH       = ROOT / "tb/sar_bench.sv"
RESET_BENCH = ROOT / "tb/sar_reset.sv"


def run(command, work, log_name):
    """Output of a tool, which must exit 0; the log stays in the work folder."""
    log_path = work / log_name
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} not found") from None
    if result.returncode != 0:
        raise MeasureError(f"{Path(command[0]).name} exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def build_bench(work):
    """Verilator bench, built afresh in work/verilator."""
    objects = work / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    objects.mkdir(parents=True)
    run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", "sar_bench",
         "--Mdir", str(objects), str(BENCH), str(RTL)], work, "verilator.log")
    return objects / "Vsar_bench"


def search_codes(cases, work, dac=NOMINAL_DAC):
    """(sign, half, mag, cycles) that offset_sar ends on for each (planted, comparator) in mV."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    program = build_bench(work)
    text = run([str(program), *dac_plusargs(dac), *case_plusargs(cases)], work, "sar_cases.log")
    values, failed = bench_result(text)
    if values["cases"] != len(cases):
        raise MeasureError(f"the bench ran {values['cases']} of {len(cases)} listed cases")
    return listed_codes(text, len(cases))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sar_bench")
    work.mkdir(parents=True, exist_ok=True)

    # Verilator bench
    program = build_bench(work)
    text = run([str(program), *dac_plusargs(NOMINAL_DAC)], work, "sar_bench.log")
    values, failed = bench_result(text)

    # Icarus reset test
    program = work / "sar_reset.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), str(RESET_BENCH), str(RTL)], work, "iverilog.log")
    unknowns = reset_unknowns(run(["vvp", "-n", str(program)], work, "sar_reset.log"))

    for line in failed:
        print(line)
    print(f"sar_bench: {values['cases']} cases, done after {values['cycles_max']} cycles at most")
    print(f"failures = {values['failures']}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
