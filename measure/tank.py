# ------------------------------------------------------------------
# tank.py  tank resonance and gain band
# ------------------------------------------------------------------
import numpy as np

from measure.waveform import MeasureError, read_table


def _finite(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasureError(f"{name}: columns differ in length")
    if len(arrays[0]) < 3:
        raise MeasureError(f"{name}: fewer than three points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{name}: non-finite value")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError(f"{name}: frequency is not rising")
    return arrays


def resonance_hz(frequency, susceptance, near):
    """Frequency where Im(Y) rises through zero, as a parallel tank does.

    Where there are several, the one nearest to near is taken.
    """
    f, b = _finite("admittance", frequency, susceptance)
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(rising) == 0:
        raise MeasureError(f"Im(Y) does not rise through zero between {f[0]:g} and {f[-1]:g} Hz")

    crossings = [f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k]) for k in rising]
    return float(min(crossings, key=lambda value: abs(value - near)))


def conductance_at(frequency, conductance, at):
    f, g = _finite("admittance", frequency, conductance)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(at, f, g))


def one_db_band(frequency, gain_db):
    """Peak and the 1 dB edges of a gain sweep.

    An edge that the sweep does not reach is returned as the sweep's end with
    its flag False, so the band is then at least that wide.
    """
    f, g = _finite("gain", frequency, gain_db)
    top = int(np.argmax(g))
    level = g[top] - 1.0

    low, low_found = f[0], False
    for k in range(top, 0, -1):
        if g[k - 1] < level:
            low = f[k - 1] + (level - g[k - 1]) * (f[k] - f[k - 1]) / (g[k] - g[k - 1])
            low_found = True
            break

    high, high_found = f[-1], False
    for k in range(top, len(f) - 1):
        if g[k + 1] < level:
            high = f[k] + (g[k] - level) * (f[k + 1] - f[k]) / (g[k] - g[k + 1])
            high_found = True
            break

    return {"peak_hz": float(f[top]), "peak_db": float(g[top]), "low_hz": float(low),
            "high_hz": float(high), "low_found": low_found, "high_found": high_found}


def admittance_figures(path, near):
    table = read_table(path, required=("frequency", "y_re", "y_im"))
    f0 = resonance_hz(table["frequency"], table["y_im"], near)
    return {"f0_hz": f0, "g0": conductance_at(table["frequency"], table["y_re"], f0)}
