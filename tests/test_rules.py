# =============================================================================
# test_rules.py             LU.b and wide-line spacing measurement tests
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rules  # noqa: E402

ACTIV, PSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)


def write(path, shapes):
    """A GDS with one top cell holding {layer: [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """Shapes of a contacted substrate tie of 1 um at (x, y)."""
    return {ACTIV: [(x, y, x + 1, y + 1)], PSD: [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)],
            CONT: [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def figures(path):
    return rules.measure(path)[1]


# LU.b, known distances

def test_tie_distance_is_farthest_corner(tmp_path):
    gds = write(tmp_path / "a.gds", merge(tie(-3, 0), {ACTIV: [(0, 0, 2, 1)]}))
    assert figures(gds)["lub_distance_um"] == pytest.approx(4.0, abs=0.01)


def test_tie_distance_over_the_rule_is_reported(tmp_path):
    gds = write(tmp_path / "a.gds", merge(tie(-30, 0), {ACTIV: [(0, 0, 2, 1)]}))
    assert figures(gds)["lub_distance_um"] == pytest.approx(31.0, abs=0.01)
    assert any("OVER THE RULE" in line for line in rules.report(gds))


def test_worst_area_wins_far_one_left(tmp_path):
    gds = write(tmp_path / "a.gds", merge(tie(0, 0), {ACTIV: [(-25, 0, -23, 1), (3, 0, 5, 1)]}))
    assert figures(gds)["lub_distance_um"] == pytest.approx(25.0, abs=0.01)


def test_worst_area_wins_far_one_right(tmp_path):
    gds = write(tmp_path / "a.gds", merge(tie(0, 0), {ACTIV: [(-4, 0, -2, 1), (24, 0, 26, 1)]}))
    assert figures(gds)["lub_distance_um"] == pytest.approx(25.0, abs=0.01)


def test_nplus_inside_the_well_is_not_counted(tmp_path):
    shapes = merge(tie(-3, 0), {ACTIV: [(0, 0, 2, 1), (60, 0, 62, 1)], NWELL: [(59, -1, 63, 2)]})
    assert figures(write(tmp_path / "a.gds", shapes))["lub_distance_um"] == pytest.approx(4.0, abs=0.01)


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = {ACTIV: [(-3, 0, -2, 1), (0, 0, 2, 1)], PSD: [(-3.1, -0.1, -1.9, 1.1)]}
    assert figures(write(tmp_path / "a.gds", shapes))["lub_distance_um"] == float("inf")


# wide-line spacing, known spaces

def test_space_beside_wide_metal1(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(0, 0, 1, 5), (1.25, 0, 1.45, 5)]})
    assert figures(gds)["Metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert all("OVER" not in line for line in rules.report(gds))


def test_narrow_space_beside_wide_metal1_is_reported(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(0, 0, 1, 5), (1.2, 0, 1.4, 5)]})
    assert figures(gds)["Metal1_wide_space_um"] == pytest.approx(0.20, abs=1e-3)
    assert any("Metal1_wide_space_um" in line and "OVER THE RULE" in line for line in rules.report(gds))


def test_short_run_is_not_a_wide_space(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(0, 0, 1, 5), (1.15, 2, 1.35, 2.5)]})
    assert figures(gds)["Metal1_wide_space_um"] is None


def test_narrow_lines_are_not_wide(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(0, 0, 0.25, 5), (0.45, 0, 0.65, 5)]})
    assert figures(gds)["Metal1_wide_space_um"] is None


def test_smallest_space_wins_nearer_one_right(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(-0.5, 0, -0.3, 5), (0, 0, 1, 5), (1.25, 0, 1.45, 5)]})
    assert figures(gds)["Metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)


def test_smallest_space_wins_nearer_one_left(tmp_path):
    gds = write(tmp_path / "a.gds", {METAL1: [(-0.45, 0, -0.25, 5), (0, 0, 1, 5), (1.3, 0, 1.5, 5)]})
    assert figures(gds)["Metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)


def test_wider_class_on_metal2(tmp_path):
    gds = write(tmp_path / "a.gds", {(10, 0): [(0, 0, 12, 20), (12.5, 0, 13, 20)]})
    assert figures(gds)["Metal2_wider_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert any("Metal2_wider_space_um" in line and "OVER THE RULE" in line for line in rules.report(gds))


# missing and garbled input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "none.gds")


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "empty.gds")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "garbled.gds")


def test_command_fails_on_a_missing_file(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1
    assert rules.main([]) == 2
