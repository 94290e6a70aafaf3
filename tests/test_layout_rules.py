import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ringfilter.layout_rules import main

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {
    "activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "ind": (27, 0), "nwell": (31, 0), "pwell_block": (46, 21),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METAL_NAMES = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")
GRID = 0.005   # um, the kit's drawing grid

# (layer, wide above, run above, least space, narrow neighbour), um
WIDE_CASES = [
    pytest.param("metal1", 0.3, 1.0, 0.22, 0.16, id="M1.e"),
    pytest.param("metal1", 10.0, 10.0, 0.6, 0.16, id="M1.f"),
    *(pytest.param(f"metal{n}", 0.39, 1.0, 0.24, 0.2, id=f"M{n}.e") for n in range(2, 6)),
    *(pytest.param(f"metal{n}", 10.0, 10.0, 0.6, 0.2, id=f"M{n}.f") for n in range(2, 6)),
    pytest.param("topmetal2", 5.0, 50.0, 5.0, 2.0, id="TM2.bR"),
]


def draw(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, capsys, shapes):
    code = main([str(draw(tmp_path / "test.gds", shapes)), "--cell", "TOP"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return code, figures


def pair(layer, wide, narrow, space, run, x=0.0, y=0.0, wide_first=True):
    """A wide and a narrow line side by side, both run long."""
    shapes = [(layer, (x, y, x + wide, y + run)), (layer, (x + wide + space, y, x + wide + space + narrow, y + run))]
    return shapes if wide_first else shapes[::-1]


def tie(x, y, width=1.0, height=2.0):
    box = (x, y, x + width, y + height)
    return [("activ", box), ("psd", box)]


def nplus(x, y, width=1.0, height=1.0):
    return [("activ", (x, y, x + width, y + height))]


def wide_count(figures, layer):
    return figures[f"wide_{layer}_violations"]


# KNOWN COUNTS

def test_known_count_of_each_kind(tmp_path, capsys):
    expected = {"metal1": 1, "metal2": 2, "metal3": 3, "metal4": 1, "metal5": 2, "topmetal2": 1}
    shapes = nplus(0, 0) + nplus(100, 0)
    for column, layer in enumerate(METAL_NAMES):
        wide, narrow, space = (6.0, 2.0, 4.0) if layer == "topmetal2" else (0.5, 0.2, 0.2)
        run = 60.0 if layer == "topmetal2" else 2.0
        for row in range(expected[layer]):
            shapes += pair(layer, wide, narrow, space, run, x=200.0 + 100.0 * column, y=100.0 * row)
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 1
    assert figures == {"lu_b_violations": 2, **{f"wide_{layer}_violations": count for layer, count in expected.items()},
                       "wide_metal_violations": 10}


def test_clean_layout_passes(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(5, 0.5) + pair("metal2", 0.5, 0.2, 0.24, 5.0)
    shapes += pair("metal1", 0.3, 0.16, 0.18, 5.0, y=20)
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 0
    assert list(figures) == ["lu_b_violations", *(f"wide_{layer}_violations" for layer in METAL_NAMES),
                             "wide_metal_violations"]
    assert not any(figures.values())


# WIDE-METAL SPACE

@pytest.mark.parametrize("layer, width, run, space, narrow", WIDE_CASES)
@pytest.mark.parametrize("case, expected", [
    ("all outside", 1), ("width at limit", 0), ("space at limit", 0), ("run at limit", 0)])
def test_wide_space_limits(tmp_path, capsys, layer, width, run, space, narrow, case, expected):
    drawn_width = width if case == "width at limit" else width + GRID
    drawn_space = space if case == "space at limit" else space - GRID
    drawn_run = run if case == "run at limit" else run + GRID
    code, figures = measure(tmp_path, capsys, pair(layer, drawn_width, narrow, drawn_space, drawn_run))
    assert wide_count(figures, layer) == expected
    assert figures["wide_metal_violations"] == expected
    assert code == expected


@pytest.mark.parametrize("wide_first", [True, False])
def test_either_drawing_order(tmp_path, capsys, wide_first):
    _, figures = measure(tmp_path, capsys, pair("metal3", 0.8, 0.2, 0.2, 3.0, wide_first=wide_first))
    assert wide_count(figures, "metal3") == 1


@pytest.mark.parametrize("wide_first", [True, False])
def test_two_wide_lines_count_once(tmp_path, capsys, wide_first):
    _, figures = measure(tmp_path, capsys, pair("metal4", 0.6, 0.45, 0.2, 3.0, wide_first=wide_first))
    assert wide_count(figures, "metal4") == 1


def test_pair_breaking_both_rules_counts_once(tmp_path, capsys):
    _, figures = measure(tmp_path, capsys, pair("metal1", 12.0, 11.0, 0.2, 12.0))
    assert figures["wide_metal1_violations"] == 1


def test_each_side_of_a_wide_line(tmp_path, capsys):
    shapes = pair("metal5", 1.0, 0.2, 0.2, 3.0) + [("metal5", (-0.4, 0, -0.2, 3.0))]
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["wide_metal5_violations"] == 2


def test_shielded_line_is_not_counted(tmp_path, capsys):
    # the far line is 0.56 um from the wide one, inside M1.f, but behind the near line
    shapes = pair("metal1", 10.5, 0.16, 0.2, 12.0) + [("metal1", (11.06, 0, 11.22, 12.0))]
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["wide_metal1_violations"] == 1


def test_slanted_neighbour_counts_once(tmp_path, capsys):
    # M1.e and M1.f flag different pieces of the same two edges
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    metal1 = layout.layer(*LAYERS["metal1"])
    top.shapes(metal1).insert(db.DBox(0, 0, 10.5, 12.0))
    top.shapes(metal1).insert(db.DPolygon([db.DPoint(10.7, 0), db.DPoint(10.9, 12.0), db.DPoint(11.1, 12.0),
                                           db.DPoint(10.9, 0)]))
    layout.write(str(tmp_path / "slant.gds"))
    assert main([str(tmp_path / "slant.gds"), "--cell", "TOP"]) == 1
    assert "wide_metal1_violations = 1" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("length, expected", [(1.0, 0), (1.0 + GRID, 1)])
def test_short_neighbour_of_a_long_line(tmp_path, capsys, length, expected):
    shapes = [("metal2", (0, 0, 0.5, 10.0)), ("metal2", (0.7, 4.0, 0.9, 4.0 + length))]
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["wide_metal2_violations"] == expected


def test_short_wide_part_has_no_run(tmp_path, capsys):
    # only 0.8 um of the left line is wide, so its run beside the neighbour is under 1 um
    shapes = [("metal2", (0, 0, 0.2, 5.0)), ("metal2", (-0.3, 2.0, 0.2, 2.8)), ("metal2", (0.44, 0, 0.64, 5.0))]
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["wide_metal2_violations"] == 0


def test_topmetal2_inside_ind_is_exempt(tmp_path, capsys):
    shapes = pair("topmetal2", 6.0, 2.0, 4.0, 60.0)
    _, figures = measure(tmp_path, capsys, shapes + [("ind", (-1.0, -1.0, 7.0, 61.0))])
    assert figures["wide_topmetal2_violations"] == 0
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["wide_topmetal2_violations"] == 1


# LU.b

@pytest.mark.parametrize("distance, expected", [(20.0, 0), (20.0 + GRID, 1), (10.0, 0), (39.0, 1)])
def test_tie_distance(tmp_path, capsys, distance, expected):
    # the far side of the N+ area lies the given distance from the tie
    _, figures = measure(tmp_path, capsys, tie(0, 0) + nplus(distance, 0.5))
    assert figures["lu_b_violations"] == expected


def test_every_part_must_be_in_reach(tmp_path, capsys):
    _, figures = measure(tmp_path, capsys, tie(0, 0) + nplus(10.0, 0.5, width=12.0))
    assert figures["lu_b_violations"] == 1


def test_merged_area_counts_once(tmp_path, capsys):
    _, figures = measure(tmp_path, capsys, nplus(50, 0, width=4.0) + nplus(52, 0, width=4.0) + nplus(80, 0))
    assert figures["lu_b_violations"] == 2


def test_nplus_inside_nwell_is_a_well_tap(tmp_path, capsys):
    _, figures = measure(tmp_path, capsys, nplus(100, 0) + [("nwell", (99, -1, 102, 2))])
    assert figures["lu_b_violations"] == 0


def test_pplus_inside_nwell_is_no_tie(tmp_path, capsys):
    _, figures = measure(tmp_path, capsys, tie(10, 0) + nplus(14, 0.5) + [("nwell", (9, -1, 12, 3))])
    assert figures["lu_b_violations"] == 1


@pytest.mark.parametrize("right, up, expected", [
    (14.07, 14.07, 0), (14.145, 14.145, 1), (18.385, 7.615, 0), (18.485, 7.655, 1)])
def test_oblique_reach(tmp_path, capsys, right, up, expected):
    # the far corner of the N+ area lies 19.90 or 20.01 um from the tie's corner, at 45 and 22.5 degrees
    _, figures = measure(tmp_path, capsys, tie(0, 0, height=1.0) + nplus(right, up))
    assert figures["lu_b_violations"] == expected


@pytest.mark.parametrize("inner_half, expected", [(15.0, 0), (25.0, 1)])
def test_guard_ring(tmp_path, capsys, inner_half, expected):
    outer = inner_half + 2.0
    ring = [(-outer, -outer, outer, -inner_half), (-outer, inner_half, outer, outer),
            (-outer, -inner_half, -inner_half, inner_half), (inner_half, -inner_half, outer, inner_half)]
    shapes = [(layer, box) for box in ring for layer in ("activ", "psd")] + nplus(-0.5, -0.5)
    _, figures = measure(tmp_path, capsys, shapes)
    assert figures["lu_b_violations"] == expected


# FILE ERRORS

def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds"), "--cell", "TOP"]) == 2
    assert "none.gds" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert main([str(path), "--cell", "TOP"]) == 2
    assert "garbled.gds" in capsys.readouterr().err


def test_truncated_file(tmp_path, capsys):
    path = draw(tmp_path / "cut.gds", pair("metal1", 0.5, 0.2, 0.2, 2.0))
    path.write_bytes(path.read_bytes()[:-40])
    assert main([str(path), "--cell", "TOP"]) == 2
    assert "cut.gds" in capsys.readouterr().err


def test_no_such_top_cell(tmp_path, capsys):
    path = draw(tmp_path / "other.gds", pair("metal1", 0.5, 0.2, 0.2, 2.0), cell="BANK")
    assert main([str(path), "--cell", "TOP"]) == 2
    assert "other.gds" in capsys.readouterr().err


def test_empty_top_cell(tmp_path, capsys):
    assert main([str(draw(tmp_path / "empty.gds", [])), "--cell", "TOP"]) == 2
    assert "empty.gds" in capsys.readouterr().err


def test_command_line(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0) + nplus(3, 0.5))
    dirty = draw(tmp_path / "dirty.gds", pair("metal1", 0.5, 0.2, 0.2, 2.0))
    results = [subprocess.run([sys.executable, "-m", "ringfilter.layout_rules", str(path), "--cell", "TOP"],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
               for path in (clean, dirty, tmp_path / "none.gds")]
    assert [result.returncode for result in results] == [0, 1, 2]
    assert "wide_metal1_violations = 1" in results[1].stdout.splitlines()
    assert "none.gds" in results[2].stderr
