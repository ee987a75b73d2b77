# ------------------------------------------------------------------
# noise.py  DSB noise figure estimate from frozen LO states
# ------------------------------------------------------------------
import numpy as np
from scipy.constants import k as BOLTZMANN

from measure.waveform import MeasureError

T0 = 290.0


def source_density(resistance_half=50.0):
    """Source noise PSD referred to the positive half's EMF.

    The differential EMF is twice that half, and both 50 ohm halves add noise,
    so the density is 4 k T0 (2 R) / 4.
    """
    return 4 * BOLTZMANN * T0 * 2 * resistance_half / 4


def dsb_noise_figure_db(conversion_gain, rf_input_noise, if_output_noise):
    """Noise figure from per-state densities (V/sqrt(Hz)), averaged over the states.

    conversion_gain is linear, from the positive half's EMF to the differential IF.
    rf_input_noise is the input-referred density at RF in each frozen state.
    if_output_noise is the output density at the IF in each frozen state.
    Both sidebands carry signal-band noise, and the source counts in both.
    """
    rf = np.asarray(rf_input_noise, dtype=float) ** 2
    if_band = np.asarray(if_output_noise, dtype=float) ** 2
    if conversion_gain <= 0 or rf.size == 0 or rf.size != if_band.size:
        raise MeasureError("noise figure needs a gain and one RF and one IF density per state")
    if np.any(rf < source_density()):
        raise MeasureError("input-referred noise is below the source's own noise")

    source_out = 2 * conversion_gain**2 * source_density()
    total_out = 2 * conversion_gain**2 * rf + if_band
    return float(10 * np.log10(np.mean(total_out) / source_out))


def check_frozen(gate_split, sign, least=0.35):
    """Refuse a frozen LO state whose quad gate split is too small or of the wrong sign.

    The freeze moves each gate 0.25 V from vb_lo, so a working state splits the
    gates by about 0.5 V with the sign of the freeze current.
    """
    if sign not in (1, -1):
        raise MeasureError(f"freeze sign must be +1 or -1, not {sign}")
    if not np.isfinite(gate_split) or sign * gate_split < least:
        raise MeasureError(f"LO state {sign:+d} did not freeze: gate split {gate_split:.3g} V")
    return float(gate_split)
