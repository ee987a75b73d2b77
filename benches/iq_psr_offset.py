#!/usr/bin/env python3
# ------------------------------------------------------------------
# iq_psr_offset.py  pair supply rejection with a planted offset
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import main as main_bench  # noqa: E402
from measure import mixer  # noqa: E402
from measure.bench import (F_TONE, IQ_VECTORS, WINDOW, check_stop, emit, iq_cal_figures,  # noqa: E402
                           trim_code)
from measure.waveform import MeasureError, read_table  # noqa: E402

# 38 mV across R_IF (690 ohm, as in cal_offset), into ifi_p
PLANT = [".param plant_offset=38m r_if=690",
         "Iplant 0 ifi_p DC {plant_offset / r_if}"]
CODE_SOURCE = re.compile(r"^\s*V(sign[iq]|half[iq]|m[iq][0-4])\s", re.IGNORECASE)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    main_bench.write_spiceinit(work)

    # both searches with the plant in channel I
    search = main_bench.body(ROOT / "benches/iq_cal.sp") + PLANT
    main_bench.simulate(work, "search", "loifmixer_iq planted offset, searches", search)
    searched = iq_cal_figures(work)

    # a plant that did not take would pass on the die's own offset
    if searched["offset_before_i_mv"] <= 0:
        raise MeasureError(f"offset before trim {searched['offset_before_i_mv']:.3g} mV in "
                           "channel I has the wrong sign for the plant")
    codes = {channel: trim_code(work / "iq_cal.dat", channel) for channel in ("i", "q")}
    for channel, (code, sign, half) in codes.items():
        if searched[f"cycles_{channel}"] > 8 or not half:
            raise MeasureError(f"search of channel {channel} did not finish")

    # the pair at the found codes, plant still in
    run = main_bench.body(ROOT / "benches/iq_run.sp", skip=CODE_SOURCE) + PLANT
    held = [line for line in main_bench.expand(ROOT / "benches/iq_run.sp") if CODE_SOURCE.match(line)]
    if len(held) != 14:
        raise MeasureError(f"iq_run.sp: {len(held)} code pin sources to replace, not 14")
    for channel, (code, sign, half) in codes.items():
        run += main_bench.code_pins(code, half, channel)
    main_bench.simulate(work, "measured", "loifmixer_iq planted offset, measured run", run)

    path = work / "iq.dat"
    table = read_table(path, required=IQ_VECTORS)
    check_stop(table, path, WINDOW[1])
    emit("offset_before_i_mv", searched["offset_before_i_mv"])
    emit("residual_i_mv", searched["residual_i_mv"])
    emit("residual_q_mv", searched["residual_q_mv"])
    for channel, (code, sign, half) in codes.items():
        emit(f"code_{channel}", code)
        emit(f"supply_rejection_{channel}_db", mixer.supply_rejection_db(
            table["time"], table["v(vdd)"], table[f"v(if{channel}_p)"], table[f"v(if{channel}_n)"],
            F_TONE, *WINDOW))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
