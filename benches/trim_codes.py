#!/usr/bin/env python3
# ------------------------------------------------------------------
# trim_codes.py  IF offset against trim code
# ------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from main import body  # noqa: E402
from measure.bench import START_UP, emit  # noqa: E402
from measure.calibration import offset_mv  # noqa: E402
from points import run_command, run_point  # noqa: E402

CODES   = (-31, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 31)
T_STOP  = START_UP + 20e-9
AVERAGE = (START_UP, T_STOP)
WORKERS = 3


def tag(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def code_params(code):
    bits = " ".join(f"bit{k}={(abs(code) >> k) & 1}" for k in range(5))
    return [f".param code_sign={int(code > 0)} code_half=0 {bits}"]


def run_code(work, code):
    table = run_point(work / f"code_{tag(code)}", "trim_code", f"loifmixer trim code bench, code {code}",
                      body(ROOT / "benches/trim_codes.sp") + code_params(code),
                      ("time", "v(if_p)", "v(if_n)"), T_STOP)
    return offset_mv(table["time"], table["v(if_p)"], table["v(if_n)"], *AVERAGE)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        offsets = list(pool.map(lambda code: run_code(work, code), CODES))
    for code, offset in zip(CODES, offsets):
        emit(f"offset_{tag(code)}_mv", offset)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main))
