# ------------------------------------------------------------------
# lo_path.py  LO path figures, quad ports and rail
# ------------------------------------------------------------------
import numpy as np

from measure.spectrum import mean, phasor, window
from measure.waveform import MeasureError

# Quad ports in sequence order. Each lags the one before it by 90 degrees
# (lq_p lags li_p), which is part of the pinout.
SEQUENCE = ("li_p", "lq_p", "li_n", "lq_n")


def port_phasors(t, ports, frequency, t_start, t_stop):
    """Complex fundamental of each quad port, in SEQUENCE order."""
    missing = [name for name in SEQUENCE if name not in ports]
    if missing:
        raise MeasureError(f"no waveform for quad ports {', '.join(missing)}")
    return [phasor(t, ports[name], frequency, t_start, t_stop) for name in SEQUENCE]


def quadrature_error_deg(phasors):
    """Largest distance of any phase from the ideal 90 degree grid, after the
    common rotation is removed.

    A sequence that runs the wrong way, or a port that sits on another's
    phase, leaves no common rotation and reads as a large error.
    """
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.shape != (4,) or np.any(np.abs(phasors) == 0) or not np.all(np.isfinite(phasors)):
        raise MeasureError("quadrature error needs four non-zero phasors")

    # each port rotated forward by its place in the sequence
    aligned = phasors / np.abs(phasors) * np.exp(1j * np.pi / 2 * np.arange(4))
    rotation = np.sum(aligned)
    reference = rotation / abs(rotation) if abs(rotation) > 1e-9 else aligned[0]
    deviation = np.angle(aligned / reference)
    return float(np.degrees(np.max(np.abs(deviation))))


def period_average(t, x, period, t_start, t_stop, points=64):
    """x averaged over one period before each point of a uniform grid on
    [t_start, t_stop], which removes the carrier and its harmonics."""
    if t_start - period < t[0] - 1e-15:
        raise MeasureError(f"no full period of record before {t_start:g} s")
    step = period / points
    count = int(round((t_stop - t_start + period) / step)) + 1
    grid = t_start - period + step * np.arange(count)
    times, values = window(t, x, grid[0], grid[-1])
    integral = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    cumulative = np.interp(grid, times, integral)
    averaged = (cumulative[points:] - cumulative[:-points]) / period
    return grid[points:], averaged


def rejection_db(t, supply, rail, tone, carrier, t_start, t_stop):
    """Supply tone over the rail's content at the tone's frequency.

    The rail is first averaged over one carrier period, so its ripple at the
    carrier does not leak into the tone's bin.
    """
    grid, smooth = period_average(t, rail, 1 / carrier, t_start, t_stop)
    supply_tone = abs(phasor(t, supply, tone, t_start, t_stop))
    rail_tone = abs(phasor(grid, smooth, tone, t_start, t_stop))
    # 1 uV and 1 nV are far below any tone the benches apply or a rail passes
    if supply_tone < 1e-6:
        raise MeasureError(f"no supply tone in the window ({supply_tone:g} V)")
    if rail_tone < 1e-9:
        raise MeasureError(f"no tone on the rail ({rail_tone:g} V), so it is not simulated")
    return float(20 * np.log10(supply_tone / rail_tone))


def settle_time(t, x, final, tolerance, t_start, t_stop):
    """Last time on [t_start, t_stop] at which x lies outside final times
    one plus or minus tolerance, measured from t_start."""
    times, values = window(t, x, t_start, t_stop)
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) and outside[-1] == len(values) - 1:
        raise MeasureError(f"not within {100 * tolerance:g} % of {final:g} by {t_stop:g} s")
    return float(times[outside[-1] + 1] - t_start) if len(outside) else 0.0

