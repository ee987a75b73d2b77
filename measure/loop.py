# ------------------------------------------------------------------
# loop.py  loop gain margin and settling
# ------------------------------------------------------------------
import numpy as np

from measure.spectrum import mean, window
from measure.waveform import MeasureError


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the first unity crossing of a negative-feedback loop gain T.

    T is the return ratio, so a loop with no phase shift has T > 0 at DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")

    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one in the sweep")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + np.degrees(phase_at_unity))


def swing_margin(output, supply, saturation_low, saturation_high):
    """Distance of an output from the nearer end of its swing, each end one
    saturation voltage inside a rail. Negative where an output device is in
    triode."""
    if not (saturation_low > 0 and saturation_high > 0):
        raise MeasureError(f"saturation voltages must be positive, got {saturation_low:g} "
                           f"and {saturation_high:g}")
    if not 0 < output < supply:
        raise MeasureError(f"output {output:g} V lies outside the supply 0 to {supply:g} V")
    return float(min(output - saturation_low, supply - saturation_high - output))


def settling_error_pct(t, x, t_event, t_check, t_final_start, t_final_stop, average=1e-9):
    """Error left at t_check as a share of the largest excursion after the event.

    The signal is averaged over a short window at t_check, to remove carrier
    ripple, and the final value is its mean over the final window.
    """
    final = mean(t, x, t_final_start, t_final_stop)
    times, values = window(t, x, t_event, t_final_start)
    excursion = np.max(np.abs(values - final))
    if excursion < 1e-6:
        raise MeasureError("no excursion to settle from")
    error = abs(mean(t, x, t_check, t_check + average) - final)
    return float(100 * error / excursion)
