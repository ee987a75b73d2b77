# ------------------------------------------------------------------
# test_trim.py  DAC span and compliance
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.trim import compliance_knee, spans_mv
from measure.waveform import MeasureError


def test_spans_and_their_sign():
    assert spans_mv(2.0, -52.0, 58.0) == (54.0, 56.0)
    plus, minus = spans_mv(2.0, 56.0, -52.0)
    assert plus < 0 and minus < 0


def test_worst_span_in_both_orders():
    assert min(spans_mv(0.0, -48.0, 55.0)) == 48.0
    assert min(spans_mv(0.0, -55.0, 48.0)) == 48.0


def test_knee_of_a_soft_source():
    # 78.75 uA that starts to fall 0.2 V below a 1.2 V supply
    voltage = np.linspace(0.3, 1.3, 1001)
    current = 78.75e-6 * np.clip((1.2 - voltage) / 0.2, 0, 1) ** 0.05
    knee = compliance_knee(voltage, -current, 0.78)
    expected = 1.2 - 0.2 * 0.99 ** (1 / 0.05)
    assert knee == pytest.approx(expected, abs=1e-3)


def test_knee_needs_the_nominal_point():
    voltage = np.linspace(0.9, 1.3, 101)
    with pytest.raises(MeasureError):
        compliance_knee(voltage, np.ones_like(voltage), 0.78)


def test_flat_source_fails():
    voltage = np.linspace(0.3, 1.3, 101)
    with pytest.raises(MeasureError):
        compliance_knee(voltage, np.ones_like(voltage), 0.78)
