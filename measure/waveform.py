# ------------------------------------------------------------------
# waveform.py  ngspice wrdata tables
# ------------------------------------------------------------------
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")

    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]

    if not header or not rows:
        raise MeasureError(f"{path}: empty waveform file")
    if any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: first line holds no vector names (set wr_vecnames)")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of other widths")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    table = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in required if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")

    scale = data[:, 0]
    if len(scale) > 1 and np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale column is not monotonic")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
