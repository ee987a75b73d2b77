# ------------------------------------------------------------------
# test_rules.py  LU.b and wide-line spacing on small layouts
# ------------------------------------------------------------------
import gdstk
import pytest

from measure import rules
from measure.waveform import MeasureError

ACTIV, CONT, NSD_BLOCK, METAL1, METAL2, PSD, NWELL, TOPMETAL2 = (
    (1, 0), (6, 0), (7, 21), (8, 0), (10, 0), (14, 0), (31, 0), (134, 0))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1, y + 2)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 2.2)
    box(cell, CONT, x + 0.42, y + 0.92, x + 0.58, y + 1.08)
    box(cell, METAL1, x + 0.2, y + 0.2, x + 0.8, y + 1.8)


def write(tmp_path, draw, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def measured(path):
    return {entry["item"]: entry for entry in rules.measure(path)}


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------
def nplus_and_tie(gap):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 2, 2)
        tie(cell, 2 + gap, 0)
    return draw


@pytest.mark.parametrize("gap, verdict", [(15, "pass"), (25, "fail")])
def test_tie_distance(tmp_path, gap, verdict):
    entry = measured(write(tmp_path, nplus_and_tie(gap)))["LU.b"]
    # the far edge of the 2 um wide N+ area sets the distance
    assert entry["value_um"] == pytest.approx(gap + 2, abs=0.02)
    assert entry["verdict"] == verdict


@pytest.mark.parametrize("order", [(5, 18), (18, 5)])
def test_farthest_area_sets_distance(tmp_path, order):
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 1 + order[0], 0, 2 + order[0], 2)
        box(cell, ACTIV, -1 - order[1], 0, -order[1], 2)
    entry = measured(write(tmp_path, draw))["LU.b"]
    assert entry["value_um"] == pytest.approx(19, abs=0.02)
    assert entry["verdict"] == "pass"


def test_butting_tie(tmp_path):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 0.5, 2)
        tie(cell, 0.5, 0)
    # the tap's pSD reaches 0.2 um into the butting active, so 0.3 um of N+ is left
    entry = measured(write(tmp_path, draw))["LU.b"]
    assert entry["value_um"] == pytest.approx(0.3, abs=0.01)
    assert entry["verdict"] == "pass"


def test_untied_tap_is_no_tie(tmp_path):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 2, 2)
        box(cell, ACTIV, 5, 0, 6, 2)
        box(cell, PSD, 4.8, -0.2, 6.2, 2.2)
    entry = measured(write(tmp_path, draw))["LU.b"]
    assert entry["verdict"] == "fail"
    assert entry["value_um"] is None


def test_nplus_in_well_is_not_judged(tmp_path):
    def draw(cell):
        box(cell, NWELL, -1, -1, 3, 3)
        box(cell, ACTIV, 0, 0, 2, 2)
        tie(cell, 40, 0)
    entry = measured(write(tmp_path, draw))["LU.b"]
    assert entry["verdict"] == "none"


def test_blocked_nsd_is_not_nplus(tmp_path):
    def draw(cell):
        box(cell, ACTIV, 0, 0, 2, 2)
        box(cell, NSD_BLOCK, -0.2, -0.2, 2.2, 2.2)
        tie(cell, 40, 0)
    assert measured(write(tmp_path, draw))["LU.b"]["verdict"] == "none"


# ------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------
def lines(layer, width, length, spaces, shift=0.0):
    """Parallel lines along y, the first one wide, with the given spaces."""
    def draw(cell):
        x = 0.0
        box(cell, layer, x, 0, x + width, length)
        for space in spaces:
            x += width + space
            box(cell, layer, x, shift, x + width, length + shift)
    return draw


@pytest.mark.parametrize("space, verdict", [(0.20, "fail"), (0.25, "pass")])
def test_metal1_wide_space(tmp_path, space, verdict):
    entry = measured(write(tmp_path, lines(METAL1, 1.0, 5, [space])))["M1.e"]
    assert entry["value_um"] == pytest.approx(space, abs=1e-3)
    assert entry["limit_um"] == pytest.approx(0.22)
    assert entry["verdict"] == verdict


def test_short_run_is_not_judged(tmp_path):
    # a 5 um line beside one shifted by 4.1 um runs alongside for 0.9 um
    entry = measured(write(tmp_path, lines(METAL1, 1.0, 5, [0.20], shift=4.1)))["M1.e"]
    assert entry["value_um"] is None
    assert entry["verdict"] == "pass"


@pytest.mark.parametrize("spaces", [[0.25, 0.30], [0.30, 0.25]])
def test_smallest_space_is_taken(tmp_path, spaces):
    entry = measured(write(tmp_path, lines(METAL2, 1.0, 5, spaces)))["M2.e"]
    assert entry["value_um"] == pytest.approx(0.25, abs=1e-3)
    assert entry["verdict"] == "pass"


def test_metal2_limit(tmp_path):
    entry = measured(write(tmp_path, lines(METAL2, 1.0, 5, [0.23])))["M2.e"]
    assert entry["value_um"] == pytest.approx(0.23, abs=1e-3)
    assert entry["verdict"] == "fail"


def test_narrow_lines_report_no_wide_line(tmp_path):
    result = measured(write(tmp_path, lines(METAL2, 0.35, 5, [0.22])))
    assert result["M2.e"]["verdict"] == "none"
    assert result["M2.e"]["value_um"] is None
    assert result["M3.e"]["verdict"] == "none"


def test_very_wide_lines(tmp_path):
    result = measured(write(tmp_path, lines(METAL1, 11, 12, [0.5])))
    assert result["M1.f"]["value_um"] == pytest.approx(0.5, abs=1e-3)
    assert result["M1.f"]["verdict"] == "fail"
    assert result["M1.e"]["verdict"] == "pass"


def test_topmetal2(tmp_path):
    result = measured(write(tmp_path, lines(TOPMETAL2, 6, 60, [4])))
    assert result["TM2.bR"]["value_um"] == pytest.approx(4, abs=1e-3)
    assert result["TM2.bR"]["verdict"] == "fail"


def test_lone_wide_line_has_no_neighbour(tmp_path):
    def draw(cell):
        box(cell, METAL1, 0, 0, 2, 10)
        box(cell, METAL1, 2, 4, 12, 4.3)
    entry = measured(write(tmp_path, draw))["M1.e"]
    assert entry["value_um"] is None
    assert entry["verdict"] == "pass"


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such layout"):
        rules.measure(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    with pytest.raises(MeasureError):
        rules.measure(path)


def test_missing_kit_fails(tmp_path):
    path = write(tmp_path, nplus_and_tie(15))
    with pytest.raises(MeasureError, match="no such folder in the kit"):
        rules.measure(path, pdk_root=tmp_path / "nokit")


def test_command_exit_status(tmp_path):
    assert rules.main([str(write(tmp_path, nplus_and_tie(15)))]) == 0
    assert rules.main([str(write(tmp_path, nplus_and_tie(25)))]) == 1
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
