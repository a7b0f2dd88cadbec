import klayout.db as db
import pytest

from rubec import layout_rules
from rubec.layout_rules import ACTIV, NWELL, PSD, LayoutError


def make(tmp_path, shapes, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        box = db.Box(*(int(round(value * 1000)) for value in (x1, y1, x2, y2)))
        cell.shapes(layout.layer(*layer)).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def test_farthest_nplus_is_measured_from_its_far_edge(tmp_path):
    path = make(tmp_path, tie(0, 0, 1, 5) + [(ACTIV, (10, 0, 12, 5))])
    result = layout_rules.measure(path)
    assert result["farthest_tie_um"] == pytest.approx(11.0, abs=0.02)
    assert layout_rules.passed(result)


def test_diagonal_distance_is_euclidean(tmp_path):
    path = make(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (13, 13, 15, 15))])
    assert layout_rules.measure(path)["farthest_tie_um"] == pytest.approx(14 * 2 ** 0.5, abs=0.02)


@pytest.mark.parametrize("order", [(10, 24), (24, 10)])
def test_worst_of_two_nplus_areas_in_either_order(tmp_path, order):
    first, second = order
    shapes = tie(0, 0, 1, 5) + [(ACTIV, (first, 0, first + 1, 5)), (ACTIV, (-second - 1, 0, -second, 5))]
    result = layout_rules.measure(make(tmp_path, shapes))
    assert result["farthest_tie_um"] == pytest.approx(max(first, second + 1), abs=0.02)


def test_planted_lu_b_violation_fails(tmp_path):
    result = layout_rules.measure(make(tmp_path, tie(0, 0, 1, 5) + [(ACTIV, (18, 0, 22, 5))]))
    assert result["farthest_tie_um"] == pytest.approx(21.0, abs=0.02)
    assert result["untied_um2"] == pytest.approx(1.0 * 5, rel=0.01)
    assert not layout_rules.passed(result)


def test_nplus_inside_a_well_and_a_tie_inside_a_well_do_not_count(tmp_path):
    well = [(NWELL, (30, -5, 60, 10)), (ACTIV, (40, 0, 42, 5))]
    path = make(tmp_path, tie(0, 0, 1, 5) + well + tie(50, 0, 51, 5) + [(ACTIV, (10, 0, 12, 5))])
    assert layout_rules.measure(path)["farthest_tie_um"] == pytest.approx(11.0, abs=0.02)


def test_nplus_with_no_tie_fails(tmp_path):
    result = layout_rules.measure(make(tmp_path, [(ACTIV, (0, 0, 2, 2))]))
    assert result["farthest_tie_um"] == float("inf") and not layout_rules.passed(result)


METAL1, METAL2 = (8, 0), (10, 0)


def test_clean_wide_metal_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.72, 0, 0.92, 5)), (METAL2, (0, 0, 0.5, 5)), (METAL2, (0.74, 0, 0.94, 5))]
    result = layout_rules.measure(make(tmp_path, shapes + tie(-30, 0, -29, 1)))
    assert result["wide_spacing"] == {} and layout_rules.passed(result)


def test_planted_metal1_wide_space_fails(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 0.9, 5))]
    assert layout_rules.measure(make(tmp_path, shapes))["wide_spacing"] == {"M1.e": 1}


def test_narrow_lines_or_a_short_run_are_outside_the_rule(tmp_path):
    narrow = [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.7, 5))]
    short = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.7, 4.1, 0.9, 8))]
    assert layout_rules.measure(make(tmp_path, narrow + short))["wide_spacing"] == {}


def test_planted_metal2_wide_space_and_the_ten_micron_rule_fail(tmp_path):
    shapes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.72, 0, 0.92, 5)), (METAL2, (10, 0, 21, 12)), (METAL2, (21.5, 0, 22, 12))]
    assert layout_rules.measure(make(tmp_path, shapes))["wide_spacing"] == {"M2.e": 1, "M2.f": 1}


def test_planted_topmetal2_space_fails(tmp_path):
    shapes = [((134, 0), (0, 0, 6, 60)), ((134, 0), (10, 0, 12, 60))]
    assert layout_rules.measure(make(tmp_path, shapes))["wide_spacing"] == {"TM2.bR": 1}


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(LayoutError):
        layout_rules.measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LayoutError):
        layout_rules.measure(garbled)
    assert layout_rules.main([str(garbled)]) == 1
