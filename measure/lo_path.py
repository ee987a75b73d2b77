# ------------------------------------------------------------------
# lo_path.py  LO path figures at the quad ports
# ------------------------------------------------------------------
import numpy as np

from measure.spectrum import phasor, window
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


def envelope(t, x, carrier, t_start, t_stop, points=64):
    """Amplitude of x at the carrier over the one carrier period before each
    point of a uniform grid on [t_start, t_stop]."""
    period = 1 / carrier
    if t_start - period < t[0] - 1e-15:
        raise MeasureError(f"no full period of record before {t_start:g} s")
    step = period / points
    count = int(round((t_stop - t_start + period) / step)) + 1
    grid = t_start - period + step * np.arange(count)
    times, values = window(t, x, grid[0], grid[-1])
    omega = 2 * np.pi * carrier

    def running(product):
        integral = np.concatenate(([0.0], np.cumsum(np.diff(times) * (product[1:] + product[:-1]) / 2)))
        cumulative = np.interp(grid, times, integral)
        return (cumulative[points:] - cumulative[:-points]) / period

    # The trapezoid rule on the mixed products needs the record's steps well
    # under the carrier period (lo_path saves at most 2 ps apart).
    in_phase = running(values * np.cos(omega * times))
    quadrature = running(values * np.sin(omega * times))
    return grid[points:], 2 * np.hypot(in_phase, quadrature)


def modulation_rejection_db(t, supply, x, tone, carrier, t_start, t_stop):
    """Supply tone over the tone that it leaves on the carrier's amplitude."""
    grid, amplitude = envelope(t, x, carrier, t_start, t_stop)
    supply_tone = abs(phasor(t, supply, tone, t_start, t_stop))
    carrier_tone = abs(phasor(grid, amplitude, tone, t_start, t_stop))
    # 1 uV and 1 nV are far below any tone the benches apply or a drive passes
    if supply_tone < 1e-6:
        raise MeasureError(f"no supply tone in the window ({supply_tone:g} V)")
    if carrier_tone < 1e-9:
        raise MeasureError(f"no tone on the carrier's amplitude ({carrier_tone:g} V)")
    return float(20 * np.log10(supply_tone / carrier_tone))


def settle_time(t, x, final, tolerance, t_start, t_stop):
    """Last time on [t_start, t_stop] at which x lies outside final times
    one plus or minus tolerance, measured from t_start."""
    times, values = window(t, x, t_start, t_stop)
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) and outside[-1] == len(values) - 1:
        raise MeasureError(f"not within {100 * tolerance:g} % of {final:g} by {t_stop:g} s")
    return float(times[outside[-1] + 1] - t_start) if len(outside) else 0.0

