# ------------------------------------------------------------------
# loifmixer_model.py  behavioural model of the mixer
# ------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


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


def sar_search(offset_mv, comparator_mv, dac):
    """Code and residual of the offset search for one die, as offset_sar runs it.

    The comparator reads the IF offset plus its own offset. Its first reading
    is made at code zero and gives the sign. The five bits are then tried from
    the MSB down with the half cell off, and a bit is kept while the reading
    holds its first polarity. The half cell turns on with done.
    """
    def reads_high(code_mv):
        return offset_mv + code_mv + comparator_mv > 0

    sign = 1 if reads_high(0.0) else 0
    mag = 0
    for bit in reversed(range(len(dac.bits))):
        trial = mag | (1 << bit)
        if reads_high(dac.offset_mv(sign, 0, trial)) == bool(sign):
            mag = trial

    half = 1
    residual = offset_mv + dac.offset_mv(sign, half, mag)
    return sign, half, mag, residual


# ------------------------------------------------------------------
# Offset yield
# ------------------------------------------------------------------
def offset_yield_pct(if_sigma_mv, comparator_sigma_mv, dac, bit_sigma, draws=1000,
                     seed=1, limit_mv=10.0):
    """Share of fixed-seed draws whose residual after trim lies within limit_mv.

    bit_sigma is the relative sigma of each bit's weight, half cell last.
    """
    rng = np.random.default_rng(seed)
    bit_sigma = np.asarray(bit_sigma, dtype=float)
    if bit_sigma.size != len(dac.bits) + 1:
        raise ModelError(f"need {len(dac.bits) + 1} bit sigmas, got {bit_sigma.size}")

    passed = 0
    for _ in range(draws):
        scale = 1 + bit_sigma * rng.standard_normal(bit_sigma.size)
        die = TrimDac(unit_mv=dac.unit_mv,
                      bits=tuple(np.asarray(dac.bits) * scale[:-1]),
                      half_units=dac.half_units * scale[-1])
        offset = if_sigma_mv * rng.standard_normal()
        comparator = comparator_sigma_mv * rng.standard_normal()
        passed += abs(sar_search(offset, comparator, die)[-1]) <= limit_mv
    return 100.0 * passed / draws


# ------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------
def single_pole_load(r_if, if_pole, f_if):
    """Magnitude of an IF load R with one pole."""
    return r_if / np.sqrt(1 + (f_if / if_pole) ** 2)


@dataclass(frozen=True)
class GainChain:
    """Gain chain from the RF pins to the differential IF.

    gate_over_pin      differential gate voltage over pin voltage at RF
    gm                 drain current difference per gate volt at RF (S)
    split_commutation  IF current over drain test current: the share of the
                       drain current that reaches the quad times the
                       commutation factor
    r_if               IF load with the switch ro in parallel (ohm)
    if_pole            IF pole (Hz)
    """

    gate_over_pin: float
    gm: float
    split_commutation: float
    r_if: float
    if_pole: float

    def if_load(self, f_if):
        return single_pole_load(self.r_if, self.if_pole, f_if)

    def gain(self, f_if):
        return self.gate_over_pin * self.gm * self.split_commutation * self.if_load(f_if)

    def gain_db(self, f_if):
        return 20 * np.log10(self.gain(f_if))


def gain_error_db(model_db, circuit_db):
    """Magnitude of the model's gain less the circuit's, so either sign fails a max."""
    if not (np.isfinite(model_db) and np.isfinite(circuit_db)):
        raise ModelError("gain error needs two finite gains")
    return abs(model_db - circuit_db)


# ------------------------------------------------------------------
# Third order
# ------------------------------------------------------------------
def odd_fit(x, y):
    """First and third-order coefficients of y = c1 x + c3 x^3 + c5 x^5."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 5 or x.size != y.size:
        raise ModelError("odd fit needs at least five points of equal length")
    basis = np.column_stack([x, x**3, x**5])
    c1, c3, _ = np.linalg.lstsq(basis, y, rcond=None)[0]
    return float(c1), float(c3)


def available_dbm(emf_amplitude, source_ohm=100.0):
    """Available power of a differential EMF amplitude from source_ohm."""
    return float(10 * np.log10(emf_amplitude**2 / (8 * source_ohm) / 1e-3))


@dataclass(frozen=True)
class ThirdOrder:
    """Two-tone third order of the cascade from the gates to the IF.

    gm1, gm3         transconductor, i = gm1 v + gm3 v^3 (DC sweep)
    gain_low         gate to IF gain at the lower IF tone
    gain_high        gate to IF gain at the upper IF tone
    ratio_low        quad side's lower product over its tones,
                     P / (|F_low|^2 |F_high|), phase taken from 2 phi_low - phi_high
    ratio_high       the same for the upper product, from 2 phi_high - phi_low

    An ideal cubic y = b1 x + b3 x^3 gives both ratios as (3/4) b3 / b1^3, so
    a compressive quad side has negative real ratios. The quad side's ratios
    come from a two-tone test current, which carries the beat of the tones
    into the quad's mean current, the load and the common-mode loop.
    """

    gm1: float
    gm3: float
    gain_low: float
    gain_high: float
    ratio_low: complex
    ratio_high: complex

    def products(self, gate_amplitude):
        """Output tones and products for equal tones of gate_amplitude."""
        v = gate_amplitude
        tone_low, tone_high = self.gain_low * v, self.gain_high * v
        transconductor = 0.75 * (self.gm3 / self.gm1) * v**2
        low = abs(transconductor * tone_low + self.ratio_low * tone_low**2 * tone_high)
        high = abs(transconductor * tone_high + self.ratio_high * tone_high**2 * tone_low)
        return (tone_low, tone_high), (low, high)

    def iip3_gate(self):
        """Gate amplitude of the intercept, weaker tone against stronger product."""
        tones, products = self.products(1.0)
        if min(tones) <= 0 or max(products) <= 0:
            raise ModelError("third order needs non-zero gains and products")
        return float(np.sqrt(min(tones) / max(products)))


def iip3_dbm(third_order, gate_over_source):
    """IIP3 in available dBm, with gate over source EMF as the input reference."""
    return available_dbm(third_order.iip3_gate() / gate_over_source)


# ------------------------------------------------------------------
# Supply coupling and noise
# ------------------------------------------------------------------
def supply_rejection_db(*couplings):
    """Rejection of a supply tone with the block couplings (IF volt per supply volt) added in magnitude."""
    total = sum(abs(coupling) for coupling in couplings)
    if total <= 0:
        raise ModelError("no supply coupling")
    return float(-20 * np.log10(total))
