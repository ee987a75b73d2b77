# ------------------------------------------------------------------
# test_iq_psr_offset.py  code pins of the planted-offset bench
# ------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def psr():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("iq_psr_offset", ROOT / "benches/iq_psr_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_code_source_of_the_pair_run_is_replaced(psr):
    lines = (ROOT / "benches/iq_run.sp").read_text().splitlines()
    held = [line.split()[1] for line in lines if psr.CODE_SOURCE.match(line)]
    expected = [f"{pin}{channel}" for channel in "iq" for pin in ("sign", "half")]
    expected += [f"m{channel}{k}" for channel in "iq" for k in range(5)]
    assert sorted(held) == sorted(expected)


def test_pins_name_their_channel(psr):
    pins = psr.main_bench.code_pins(-5, True, "q")
    assert "Vpin_signq signq 0 {0}" in pins
    assert "Vpin_halfq halfq 0 {vdd}" in pins
    assert "Vpin_mq0 mq0 0 {vdd}" in pins and "Vpin_mq1 mq1 0 {0}" in pins
    assert "Vpin_mq2 mq2 0 {vdd}" in pins
    assert not any(" mi" in pin or "signi" in pin for pin in pins)


@pytest.mark.parametrize("code, sign", [(21, "{vdd}"), (-21, "{0}")])
def test_sign_pin_follows_the_code(psr, code, sign):
    pins = psr.main_bench.code_pins(code, True, "i")
    assert f"Vpin_signi signi 0 {sign}" in pins
    assert "Vpin_mi4 mi4 0 {vdd}" in pins and "Vpin_mi3 mi3 0 {0}" in pins


def test_single_channel_pins_keep_their_names(psr):
    pins = psr.main_bench.code_pins(-5, True)
    assert pins == ["Vpin_sign sign 0 {0}", "Vpin_half half 0 {vdd}", "Vpin_m0 m0 0 {vdd}",
                    "Vpin_m1 m1 0 {0}", "Vpin_m2 m2 0 {vdd}", "Vpin_m3 m3 0 {0}", "Vpin_m4 m4 0 {0}"]
