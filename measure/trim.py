# ------------------------------------------------------------------
# trim.py  DAC span and compliance
# ------------------------------------------------------------------
import numpy as np

from measure.waveform import MeasureError


def spans_mv(offset_zero, offset_plus, offset_minus):
    """Spans each way, in mV, from the IF offsets at codes 0, +31 and -31.

    A positive code injects into if_n and must lower if_p - if_n, so a DAC
    that steers the wrong way gives a negative span.
    """
    return offset_zero - offset_plus, offset_minus - offset_zero


def compliance_knee(voltage, current, v_nominal, share=0.01):
    """Highest output voltage above v_nominal at which the current is within share of its nominal value."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if not voltage[0] < v_nominal < voltage[-1]:
        raise MeasureError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V misses {v_nominal:g} V")
    nominal = np.interp(v_nominal, voltage, current)
    if nominal <= 0:
        raise MeasureError("no DAC current at the nominal IF level")

    floor = (1 - share) * nominal
    above = np.nonzero((voltage > v_nominal) & (current < floor))[0]
    if len(above) == 0:
        raise MeasureError("DAC current never falls in the sweep")
    k = above[0]
    fraction = (current[k - 1] - floor) / (current[k - 1] - current[k])
    return float(voltage[k - 1] + fraction * (voltage[k] - voltage[k - 1]))
