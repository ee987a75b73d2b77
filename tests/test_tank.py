# ------------------------------------------------------------------
# test_tank.py  tank resonance, gain band and the tank record
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure import records, tank
from measure.waveform import MeasureError


def parallel_tank(f, inductance, capacitance, conductance):
    omega = 2 * np.pi * f
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


# ------------------------------------------------------------------
# Resonance
# ------------------------------------------------------------------
def test_parallel_tank_resonance():
    f = np.linspace(3e9, 8e9, 501)
    y = parallel_tank(f, 5e-9, 0.2e-12, 6.5e-3)
    expected = 1 / (2 * np.pi * np.sqrt(5e-9 * 0.2e-12))
    assert tank.resonance_hz(f, y.imag, 5.5e9) == pytest.approx(expected, rel=1e-3)
    assert tank.conductance_at(f, y.real, expected) == pytest.approx(6.5e-3)


def test_falling_crossing_is_not_a_resonance():
    f = np.linspace(3e9, 8e9, 501)
    y = parallel_tank(f, 5e-9, 0.2e-12, 6.5e-3)
    with pytest.raises(MeasureError, match="does not rise"):
        tank.resonance_hz(f, -y.imag, 5.5e9)


@pytest.mark.parametrize("flip", [False, True])
def test_crossing_nearest_the_centre(flip):
    # rising crossings at 4 and 6.5 GHz, the second nearer to 5.5 GHz
    f = np.linspace(3e9, 8e9, 501)
    b = (f / 1e9 - 4) * (f / 1e9 - 5) * (f / 1e9 - 6.5)
    if flip:
        f = 11e9 - f[::-1]
        b = -b[::-1]
    expected = 6.5e9 if not flip else 4.5e9
    assert tank.resonance_hz(f, b, 5.5e9) == pytest.approx(expected, rel=1e-3)


def test_no_crossing_fails():
    f = np.linspace(3e9, 8e9, 11)
    with pytest.raises(MeasureError):
        tank.resonance_hz(f, -1 - f / 1e10, 5.5e9)


def test_garbled_admittance_fails():
    with pytest.raises(MeasureError, match="non-finite"):
        tank.resonance_hz([1e9, 2e9, 3e9], [-1, np.nan, 1], 2e9)
    with pytest.raises(MeasureError, match="differ in length"):
        tank.resonance_hz([1e9, 2e9, 3e9], [-1, 1], 2e9)
    with pytest.raises(MeasureError, match="not rising"):
        tank.resonance_hz([1e9, 3e9, 2e9], [-1, 1, 2], 2e9)


def test_missing_admittance_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        tank.admittance_figures(tmp_path / "tank_y.dat", 5.5e9)


# ------------------------------------------------------------------
# Gain band
# ------------------------------------------------------------------
F = [4.50e9 + 0.25e9 * k for k in range(9)]


def test_band_edges():
    gain = [10.0, 11.0, 12.0, 12.5, 13.0, 12.5, 12.0, 11.5, 11.0]
    band = tank.one_db_band(F, gain)
    assert band["peak_db"] == 13.0
    assert band["peak_hz"] == 5.5e9
    assert band["low_hz"] == pytest.approx(5.0e9)
    assert band["high_hz"] == pytest.approx(6.0e9)
    assert band["low_found"] and band["high_found"]


def test_band_in_both_orders():
    gain = [10.0, 11.0, 12.0, 12.5, 13.0, 12.5, 12.0, 11.5, 11.0]
    forward = tank.one_db_band(F, gain)
    mirrored = tank.one_db_band(F, gain[::-1])
    assert mirrored["low_hz"] == pytest.approx(F[0] + F[-1] - forward["high_hz"])
    assert mirrored["high_hz"] == pytest.approx(F[0] + F[-1] - forward["low_hz"])


def test_band_beyond_the_sweep_is_flagged():
    band = tank.one_db_band(F, [12.0, 12.2, 12.4, 12.6, 12.8, 12.7, 12.1, 11.5, 11.0])
    assert band["low_hz"] == F[0]
    assert not band["low_found"]
    assert band["high_found"]
    assert band["high_hz"] == pytest.approx(6.0e9 + 0.25e9 * 0.3 / 0.6)


def test_garbled_gain_fails():
    with pytest.raises(MeasureError):
        tank.one_db_band(F[:2], [1.0, 2.0])
    with pytest.raises(MeasureError):
        tank.one_db_band(F, [1.0] * 8 + [np.inf])


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------
LOG = """f0_ghz = 5.38643
g0_ms = 9.69283
cg_4p50_db = 12.1
cg_4p75_db = 12.6
cg_5p00_db = 13.1
cg_5p25_db = 13.5
cg_5p50_db = 13.6
cg_5p75_db = 13.4
cg_6p00_db = 13.0
cg_6p25_db = 12.5
cg_6p50_db = 12.0
cg_peak_db = 13.6
f_peak_ghz = 5.5
bw_low_ghz = 4.5
bw_high_ghz = 6.15
bw_1db_ghz = 1.65
bw_low_found = 0
bw_high_found = 1
"""


def coil(tmp_path, value):
    path = tmp_path / "tank_coil.sp"
    path.write_text(f".subckt tank_coil a b\n.param lcoil={value}\n.ends\n")
    return path


def test_record_rows(tmp_path):
    rows = {entry["item"]: entry for entry in records.tank_rows(LOG, 0, coil(tmp_path, "10n"))}
    assert rows["Im(Y) zero crossing"]["verdict"] == "pass"
    assert rows["coil inductance"]["value"] == "10"
    assert rows["conversion gain at 5.25 GHz"]["value"] == "13.500"
    assert "low edge lies beyond" in rows["1 dB bandwidth"]["note"]
    assert not any(entry.get("verdict") == "error" for entry in rows.values())


def test_record_from_the_summary_line(tmp_path):
    text = ("tank tt: f0_ghz=5.3864, g0_ms=9.6928, cg_4p50_db=14.581, cg_4p75_db=14.894, cg_5p00_db=15.135, "
            "cg_5p25_db=15.312, cg_5p50_db=15.433, cg_5p75_db=15.507, cg_6p00_db=15.541, cg_6p25_db=15.545, "
            "cg_6p50_db=15.52, cg_peak_db=15.545, f_peak_ghz=6.25, bw_low_ghz=4.5, bw_high_ghz=6.5, "
            "bw_1db_ghz=2, bw_low_found=0, bw_high_found=0\n"
            "Not a sign-off. Schematic of mixer_core; runs in build/signoff/x/spec\n")
    rows = {entry["item"]: entry for entry in records.tank_rows(text, 0, coil(tmp_path, "10n"))}
    assert rows["Im(Y) zero crossing"]["value"] == "5.3864"
    assert rows["conversion gain at 6.50 GHz"]["value"] == "15.520"
    assert rows["1 dB bandwidth"]["value"] == "2.000"
    assert "both edges lie beyond" in rows["1 dB bandwidth"]["note"]
    assert not any(entry.get("verdict") == "error" for entry in rows.values())


def test_record_judges_crossing_and_coil(tmp_path):
    text = LOG.replace("f0_ghz = 5.38643", "f0_ghz = 5.2")
    rows = {entry["item"]: entry for entry in records.tank_rows(text, 0, coil(tmp_path, "6.8n"))}
    assert rows["Im(Y) zero crossing"]["verdict"] == "fail"
    assert rows["coil inductance"]["verdict"] == "fail"


def test_record_keeps_failures(tmp_path):
    text = LOG.replace("cg_5p75_db = 13.4\n", "error: RF 5.75 GHz: ngspice failed\n")
    rows = records.tank_rows(text, 1, coil(tmp_path, "10n"))
    errors = [entry for entry in rows if entry.get("verdict") == "error"]
    assert {entry["item"] for entry in errors} == {"conversion gain at 5.75 GHz", "run"}


def test_record_of_an_empty_run(tmp_path):
    rows = records.tank_rows("", 2, coil(tmp_path, "10n"))
    items = {entry["item"] for entry in rows if entry.get("verdict") == "error"}
    assert {"Im(Y) zero crossing", "1 dB bandwidth", "run"} <= items


def test_missing_coil_parameter_fails(tmp_path):
    path = tmp_path / "tank_coil.sp"
    path.write_text(".subckt tank_coil a b\n.ends\n")
    with pytest.raises(MeasureError, match="no lcoil"):
        records.tank_rows(LOG, 0, path)
