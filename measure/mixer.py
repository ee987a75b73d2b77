# ------------------------------------------------------------------
# mixer.py  gain, supply rejection and power
# ------------------------------------------------------------------
import numpy as np
from skrf.mathFunctions import mag_2_db

from measure.spectrum import amplitude, mean
from measure.waveform import MeasureError


def conversion_gain_db(t, if_p, if_n, rf_p, rf_n, f_if, f_rf, t_start, t_stop):
    """Differential IF amplitude over differential RF amplitude, both at the pins."""
    if_diff = np.asarray(if_p) - np.asarray(if_n)
    rf_diff = np.asarray(rf_p) - np.asarray(rf_n)
    rf = amplitude(t, rf_diff, f_rf, t_start, t_stop)
    if rf <= 0:
        raise MeasureError("no RF tone at the pins")
    return float(mag_2_db(amplitude(t, if_diff, f_if, t_start, t_stop) / rf))


def supply_rejection_db(t, vdd, if_p, if_n, f_tone, t_start, t_stop):
    """Supply tone over the differential IF content at the same frequency."""
    tone = amplitude(t, vdd, f_tone, t_start, t_stop)
    leak = amplitude(t, np.asarray(if_p) - np.asarray(if_n), f_tone, t_start, t_stop)
    if tone <= 0:
        raise MeasureError("no tone on the supply")
    if leak <= 0:
        raise MeasureError("differential IF has exactly no content at the tone")
    return float(mag_2_db(tone / leak))


def supply_power_mw(t, vdd, branch_current, t_start, t_stop):
    """Mean of VDD times the current it delivers.

    branch_current is ngspice's i(vsource), which is negative for a source that delivers.
    """
    power = mean(t, -np.asarray(vdd) * np.asarray(branch_current), t_start, t_stop)
    if power <= 0:
        raise MeasureError(f"supply delivers {power * 1e3:g} mW: the branch current has the wrong sign")
    return float(power * 1e3)
