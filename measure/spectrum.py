# ------------------------------------------------------------------
# spectrum.py  exact-bin tones on transient grids
# ------------------------------------------------------------------
import numpy as np

from measure.waveform import MeasureError


def window(t, x, t_start, t_stop):
    """Samples of x on [t_start, t_stop], with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) != len(x) or len(t) < 2:
        raise MeasureError("time and signal differ in length or are too short")
    if t_start < t[0] - 1e-15 or t_stop > t[-1] + 1e-15 or t_stop <= t_start:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is outside the run {t[0]:g} to {t[-1]:g} s")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, x)
    keep = np.concatenate(([True], np.diff(times) > 0))
    return times[keep], values[keep]


def mean(t, x, t_start, t_stop):
    times, values = window(t, x, t_start, t_stop)
    return np.trapezoid(values, times) / (t_stop - t_start)


def phasor(t, x, frequency, t_start, t_stop):
    """Complex amplitude of one tone, the signal taken as piecewise linear.

    The window must hold whole periods, so the tone falls on an exact bin.
    """
    periods = (t_stop - t_start) * frequency
    if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{frequency:g} Hz does not fit the window in whole periods")

    times, values = window(t, x, t_start, t_stop)
    omega = 2 * np.pi * frequency
    start, stop = times[:-1], times[1:]
    x_start, x_stop = values[:-1], values[1:]
    slope = (x_stop - x_start) / (stop - start)

    # integral of (x_start + slope (t - start)) exp(-j omega t) over each segment
    e_start = np.exp(-1j * omega * start)
    e_stop = np.exp(-1j * omega * stop)
    k = -1j * omega
    integral = (x_stop * e_stop - x_start * e_start) / k - slope * (e_stop - e_start) / k**2
    return 2 * np.sum(integral) / (t_stop - t_start)


def amplitude(t, x, frequency, t_start, t_stop):
    return abs(phasor(t, x, frequency, t_start, t_stop))
