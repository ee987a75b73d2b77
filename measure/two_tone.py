# ------------------------------------------------------------------
# two_tone.py  third-order intercept from two-tone runs
# ------------------------------------------------------------------
import numpy as np

from measure.spectrum import phasor
from measure.waveform import MeasureError

# tones of the two-tone record, LO below them
F_ONE, F_TWO, F_LO = 5.52e9, 5.54e9, 5.48e9

# available power a tone, low enough that the products rise at 3 dB/dB
LEVELS_DBM = (-35.0, -30.0, -25.0)

# 0 dBm available from 100 ohm differential is 0.4472 V open-circuit peak a half
HALF_AT_0DBM = np.sqrt(8 * 1e-3 * 100) / 2


def level_tag(power_dbm):
    """Figure-name form of a level, as the bench prints it (-35 dBm is m35)."""
    return f"m{abs(power_dbm):g}" if power_dbm < 0 else f"p{power_dbm:g}"


def half_amplitude(power_dbm):
    """Open-circuit peak of each 50 ohm half for one tone's available power."""
    return HALF_AT_0DBM * 10 ** (power_dbm / 20)


def products(f_one, f_two, f_lo):
    """IF tones and the two third-order products below and above them."""
    if_one, if_two = abs(f_one - f_lo), abs(f_two - f_lo)
    low, high = sorted((if_one, if_two))
    return {"tones": (low, high), "im3": (2 * low - high, 2 * high - low)}


def tone_phasors(t, signal, f_one, f_two, f_lo, t_start, t_stop):
    """IF phasors of the lower and upper tone and of the products below and above them."""
    plan = products(f_one, f_two, f_lo)
    if min(plan["im3"]) <= 0:
        raise MeasureError("a third-order product falls at or below DC")
    names = ("tone_low", "tone_high", "im3_low", "im3_high")
    frequencies = plan["tones"] + plan["im3"]
    return {name: phasor(t, signal, f, t_start, t_stop) for name, f in zip(names, frequencies)}


def tone_amplitudes(t, signal, f_one, f_two, f_lo, t_start, t_stop):
    """IF tones and products of one run, worst of each pair: the lower
    fundamental and the higher product."""
    found = tone_phasors(t, signal, f_one, f_two, f_lo, t_start, t_stop)
    return (min(abs(found["tone_low"]), abs(found["tone_high"])),
            max(abs(found["im3_low"]), abs(found["im3_high"])))


def cubic_ratios(found):
    """Each product over its tones, with the phase that an ideal cubic gives it removed.

    y = b1 x + b3 x^3 gives (3/4) b3 / b1^3 for both, so a compressive stage
    has negative real ratios.
    """
    low, high = found["tone_low"], found["tone_high"]
    if abs(low) == 0 or abs(high) == 0:
        raise MeasureError("a tone is missing, so its products have no reference")
    ratio_low = (found["im3_low"] * np.exp(-1j * (2 * np.angle(low) - np.angle(high)))
                 / (abs(low) ** 2 * abs(high)))
    ratio_high = (found["im3_high"] * np.exp(-1j * (2 * np.angle(high) - np.angle(low)))
                  / (abs(high) ** 2 * abs(low)))
    return complex(ratio_low), complex(ratio_high)


def intercept_dbm(levels_dbm, fundamental, im3):
    """IIP3 in dBm with slopes of 1 and 3 fitted to every level, and the
    IM3 slope that the points themselves give."""
    levels = np.asarray(levels_dbm, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    im3 = np.asarray(im3, dtype=float)
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise MeasureError("two-tone intercept needs two input levels at least")
    if len(fundamental) != len(levels) or len(im3) != len(levels):
        raise MeasureError("one fundamental and one product are needed at every level")
    if not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(im3))
            and np.all(fundamental > 0) and np.all(im3 > 0)):
        raise MeasureError("a tone or product amplitude is zero or not a number")

    fundamental_db = 20 * np.log10(fundamental)
    im3_db = 20 * np.log10(im3)
    each = levels + (fundamental_db - im3_db) / 2
    slope = np.polyfit(levels, im3_db, 1)[0]
    return {"iip3_dbm": float(np.mean(each)), "each_dbm": each.tolist(), "im3_slope": float(slope)}
