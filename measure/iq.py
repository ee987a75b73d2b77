# ------------------------------------------------------------------
# iq.py  I/Q balance and image rejection
# ------------------------------------------------------------------
import numpy as np

from measure.waveform import MeasureError

# For RF above the LO, the Q output leads the I output by 90 degrees at
# the IF (lq_p lags li_p at the LO), which is part of the pinout.
Q_LEAD_DEG = 90.0


def _check(i_phasor, q_phasor):
    values = np.array([i_phasor, q_phasor], dtype=complex)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) == 0):
        raise MeasureError("I/Q figures need two finite, non-zero IF phasors")
    return values


def phase_error_deg(i_phasor, q_phasor):
    """Q's phase over I's less the 90 degrees of the pinout, in [-180, 180).

    A swapped pair reads near 180 degrees."""
    i_value, q_value = _check(i_phasor, q_phasor)
    error = np.degrees(np.angle(q_value / i_value)) - Q_LEAD_DEG
    return float((error + 180.0) % 360.0 - 180.0)


def gain_ratio(i_phasor, q_phasor):
    """Amplitude of Q over amplitude of I."""
    i_value, q_value = _check(i_phasor, q_phasor)
    return float(abs(q_value) / abs(i_value))


def gain_imbalance_db(i_phasor, q_phasor):
    return float(20 * np.log10(gain_ratio(i_phasor, q_phasor)))


def image_rejection_db(ratio, phase_error):
    """Wanted over image sideband for amplitude ratio g and phase error phi
    (degrees): 10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)).

    A pair with no error has no image, which no figure can state."""
    if not ratio > 0:
        raise MeasureError(f"amplitude ratio must be positive, got {ratio:g}")
    cosine = np.cos(np.radians(phase_error))
    wanted = 1 + 2 * ratio * cosine + ratio**2
    image = 1 - 2 * ratio * cosine + ratio**2
    # a balance to rounding error means a broken bench, not a good pair
    if image <= 1e-12 * wanted:
        raise MeasureError("exactly balanced pair leaves no image to reject")
    return float(10 * np.log10(wanted / image))


def deviation_pct(value, reference):
    """Signed deviation of value from reference, in percent of the reference."""
    if not reference > 0:
        raise MeasureError(f"reference must be positive, got {reference:g}")
    return float(100 * (value / reference - 1))
