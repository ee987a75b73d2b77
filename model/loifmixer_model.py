# ------------------------------------------------------------------
# loifmixer_model.py  behavioural model of the mixer
# ------------------------------------------------------------------
from dataclasses import dataclass


# ------------------------------------------------------------------
# Offset against trim code
# ------------------------------------------------------------------
@dataclass(frozen=True)
class TrimDac:
    """Sign-magnitude DAC as an IF offset per code.

    Sign low injects into if_p, which raises if_p - if_n. The half cell
    turns on with done on the side the sign picks.
    """

    unit_mv: float
    bits: tuple = (1.0, 2.0, 4.0, 8.0, 16.0)
    half_units: float = 0.5

    def units(self, half, mag):
        total = sum(weight for k, weight in enumerate(self.bits) if (mag >> k) & 1)
        return total + (self.half_units if half else 0.0)

    def offset_mv(self, sign, half, mag):
        step = self.units(half, mag) * self.unit_mv
        return -step if sign else step


# 2.5 uA unit into R_IF, the design value of the plan's budget
NOMINAL_DAC = TrimDac(unit_mv=1.8)
