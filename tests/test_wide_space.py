"""Width-dependent metal spacing: made-up shapes of known space, then the three drawn blocks."""

from pathlib import Path

import klayout.db as db
import pytest

from maavik import wide_space

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ["lna_core", "lna_bias", "st_switch"]
RULES = {rule.name: rule for rule in wide_space.metal_rules()}


def cell_with(layer, boxes_um, marker_um=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for box in boxes_um:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for box in marker_um:
        cell.shapes(layout.layer(*wide_space.INDUCTOR_MARKER)).insert(db.DBox(*box))
    return layout, cell


def names(layout, cell):
    return {rule.name: places for rule, places in wide_space.check_layout(layout, cell)}


# layer, boxes in um, the rules that they miss
CASES = {
    "two wide Metal2 bars at 0.24 um": ((10, 0), [(0, 0, 20, 1.73), (0, 1.97, 20, 2.85)], []),
    "a narrow line 0.22 um beside a wide one": ((30, 0), [(0, 0, 20, 1.2), (0, 1.42, 20, 1.62)], ["M3.e"]),
    "two narrow lines at 0.22 um": ((30, 0), [(0, 0, 20, 0.3), (0, 0.52, 20, 0.82)], []),
    "a run of 0.9 um": ((50, 0), [(0, 0, 20, 2.0), (5.0, 2.22, 5.9, 3.0)], []),
    "Metal1 lines at 0.21 um, one wider than 0.3 um": ((8, 0), [(0, 0, 20, 0.35), (0, 0.56, 20, 0.76)], ["M1.e"]),
    "Metal1 lines at 0.22 um, one wider than 0.3 um": ((8, 0), [(0, 0, 20, 0.35), (0, 0.57, 20, 0.77)], []),
    "lines wider than 10 um at 0.5 um": ((10, 0), [(0, 0, 30, 12), (0, 12.5, 30, 24)], ["M2.f"]),
    "TopMetal2 lines at 2 um over 60 um": ((134, 0), [(0, 0, 60, 20), (0, 22, 60, 28)], ["TM2.bR"]),
    "TopMetal2 lines at 2 um over 40 um": ((134, 0), [(0, 0, 40, 20), (0, 22, 40, 28)], []),
    "TopMetal2 lines at 5 um over 60 um": ((134, 0), [(0, 0, 60, 20), (0, 25, 60, 31)], []),
}


@pytest.mark.parametrize("case", CASES)
def test_made_up_shapes(case):
    layer, boxes, expected = CASES[case]
    layout, cell = cell_with(layer, boxes)
    assert list(names(layout, cell)) == expected


def test_two_wide_metal2_bars_at_0p22_um_miss_m2e_at_the_space():
    layout, cell = cell_with((10, 0), [(0, 0, 20, 1.73), (0, 1.95, 20, 2.85)])
    assert names(layout, cell) == {"M2.e": [(pytest.approx(10.0), pytest.approx(1.84))]}


def test_a_wide_part_of_one_polygon_counts_only_where_it_is_wide():
    # a 0.3 um line that widens to 2 um for 3 um of its length, 0.22 um from a second line
    layout, cell = cell_with((67, 0), [(0, 1.7, 20, 2.0), (8, 0, 11, 2.0), (0, 2.22, 20, 2.52)])
    assert names(layout, cell) == {"M5.e": [(pytest.approx(9.5), pytest.approx(2.11))]}


def test_topmetal2_lines_both_under_the_inductor_marker_are_left_out():
    layout, cell = cell_with((134, 0), [(0, 0, 60, 20), (0, 22, 60, 28)], marker_um=[(-1, -1, 61, 29)])
    assert names(layout, cell) == {}


def test_topmetal2_under_the_marker_still_counts_beside_a_wide_line_outside_it():
    layout, cell = cell_with((134, 0), [(0, 0, 60, 20), (0, 22, 60, 28)], marker_um=[(-1, -1, 61, 21)])
    assert list(names(layout, cell)) == ["TM2.bR"]


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_block_meets_the_width_dependent_spaces(name):
    path = ROOT / "build" / "layout" / f"{name}.gds"
    assert path.exists(), f"{path} is not built (make layout)"
    layout = db.Layout()
    layout.read(str(path))
    (cell,) = layout.top_cells()
    assert cell.name == name
    report = wide_space.check_layout(layout, cell)
    assert report == [], "; ".join(f"{rule.name} at {places}" for rule, places in report)


def test_the_command_fails_on_a_miss_and_names_it(tmp_path, capsys):
    layout, cell = cell_with((10, 0), [(0, 0, 20, 1.73), (0, 1.95, 20, 2.85)])
    path = tmp_path / "top.gds"
    layout.write(str(path))
    assert wide_space.main([str(path)]) == 1
    assert "top: M2.e: 1 under 0.24 um beside Metal2" in capsys.readouterr().out


def test_the_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        wide_space.main([str(tmp_path / "none.gds")])
