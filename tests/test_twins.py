# ------------------------------------------------------------------
# test_twins.py  twin wiring capacitance
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from measure import twins
from measure.waveform import MeasureError

CASE = Path(__file__).parent / "cases" / "twins.spice"


def rows(path=CASE):
    return {entry["pair"]: entry for entry in twins.twin_rows(path)}


def test_known_sums():
    result = rows()
    # d_p: 40 to vss, 2.5 to d_n and 7.5 on its second piece
    assert result["d_p/d_n"]["c_p"] == pytest.approx(50e-15)
    assert result["d_p/d_n"]["c_n"] == pytest.approx(49.2e-15)
    assert result["s_p/s_n"]["c_p"] == pytest.approx(30.4e-15)
    assert result["lo_p/lo_n"]["c_n"] == pytest.approx(9.8e-15)
    assert result["if_p/if_n"]["difference"] == pytest.approx(1.5e-15)


def test_verdicts():
    result = rows()
    assert result["d_p/d_n"]["verdict"] == "pass"
    assert result["s_p/s_n"]["verdict"] == "pass"
    assert result["lo_p/lo_n"]["verdict"] == "pass"
    assert result["if_p/if_n"]["verdict"] == "fail"


def test_inner_gates_are_reported():
    result = rows()
    assert result["xq_g_p/xq_g_n"]["difference"] == pytest.approx(0.2e-15)
    assert "xgm_g_p/xgm_g_n" not in result


@pytest.mark.parametrize("c_p, c_n, verdict", [
    (100e-15, 101.9e-15, "pass"),
    (100e-15, 102.1e-15, "fail"),
    (10e-15, 10.9e-15, "pass"),
    (10e-15, 11.1e-15, "fail"),
])
def test_limit_in_both_orders(c_p, c_n, verdict):
    forward, backward = twins.judge("x", c_p, c_n), twins.judge("x", c_n, c_p)
    assert forward["verdict"] == backward["verdict"] == verdict
    assert forward["difference"] == pytest.approx(backward["difference"])
    assert forward["difference"] == pytest.approx(abs(c_p - c_n))


def test_spice_numbers():
    assert twins.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert twins.spice_number("3e-15") == pytest.approx(3e-15)
    assert twins.spice_number("1.5pF") == pytest.approx(1.5e-12)
    assert twins.spice_number("2meg") == pytest.approx(2e6)
    assert twins.spice_number("1.2x") is None


def edited(tmp_path, old, new):
    path = tmp_path / "case.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        twins.twin_rows(tmp_path / "absent.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="unreadable capacitance"):
        twins.twin_rows(edited(tmp_path, "Cw4 s_p vss 30f", "Cw4 s_p vss 3#0f"))


def test_value_cut_off_fails(tmp_path):
    with pytest.raises(MeasureError, match="without a value"):
        twins.twin_rows(edited(tmp_path, "Cw4 s_p vss 30f", "Cw4 s_p vss"))


def test_other_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="no subcircuit mixer_core"):
        twins.twin_rows(edited(tmp_path, "mixer_core vdd", "other_core vdd"))


def test_missing_port_fails(tmp_path):
    with pytest.raises(MeasureError, match="no port s_n"):
        twins.twin_rows(edited(tmp_path, "s_p s_n\n", "s_p\n"))


def test_no_wiring_capacitance_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(True)
                            if not line.startswith(("Cw", "+"))))
    with pytest.raises(MeasureError, match="no wiring capacitance"):
        twins.twin_rows(path)


def test_lone_inner_gate_fails(tmp_path):
    with pytest.raises(MeasureError, match="its twin"):
        twins.twin_rows(edited(tmp_path, "Cw12 xq_g_n vss 5.2f", "Cw12 xq_g_x vss 5.2f"))
