# -----------------------------------------------------------------------------
# test_layout_rules.py                 LU.b and wide-metal spacing on test GDS
# -----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from fujeta import layout_rules

# Kit layer numbers, written out again so that a wrong table in the module fails
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

NEEDED = ("Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
METAL_N = ("Metal2", "Metal3", "Metal4", "Metal5")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---- helpers ----------------------------------------------------------------

def write_gds(path, shapes):
    """Write boxes in um, keyed by layer name, into cell TOP."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(tmp_path, capsys, shapes, not_drawn=None, extra=()):
    """Run the rules on the shapes and return exit status, figures and other lines.

    By default every needed layer left out of the shapes is named as not drawn.
    """
    path = write_gds(tmp_path / "test.gds", shapes)
    if not_drawn is None:
        not_drawn = [name for name in NEEDED if name not in shapes]
    argv = [str(path)] + list(extra)
    if not_drawn:
        argv += ["--not-drawn"] + list(not_drawn)
    status = layout_rules.main(argv)
    out, err = capsys.readouterr()
    figures = {}
    others = []
    for line in out.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            figures[name] = float(value)
        else:
            others.append(line)
    return status, figures, others, err


def tie(x, y, size=2.0):
    """Contacted P+ tie with its lower left corner at (x, y)."""
    middle_x = x + size / 2
    middle_y = y + size / 2
    return {
        "Activ": [(x, y, x + size, y + size)],
        "pSD":   [(x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)],
        "Cont":  [(middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)],
    }


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


# An NWell far from everything, so that the layer is drawn
REMOTE_WELL = {"NWell": [(200, 200, 210, 210)]}


def lu_layout(*parts):
    return merge(REMOTE_WELL, *parts)


def spot(line):
    """Point named in a LU.b violation line."""
    match = re.search(r"near \(([-0-9.]+), ([-0-9.]+)\)", line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


def violations(others, rule):
    return [line for line in others if line.startswith(f"violation {rule} ")]


# ---- LU.b -------------------------------------------------------------------

def test_tie_at_19_um_passes(tmp_path, capsys):
    shapes = lu_layout(tie(0, 0), {"Activ": [(10, 0, 21, 2)]})
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert not violations(others, "LU.b")


def test_tie_at_21_um_fails(tmp_path, capsys):
    shapes = lu_layout(tie(0, 0), {"Activ": [(10, 0, 23, 2)]})
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)
    found = violations(others, "LU.b")
    assert len(found) == 1
    assert "21.000 um" in found[0]
    assert spot(found[0]) == pytest.approx((23.0, 1.0), abs=0.005)


def test_distance_is_round(tmp_path, capsys):
    # Corner (10, 13) lies 9 by 12 um from the tie corner, 15 um in a straight line
    shapes = lu_layout(tie(0, 0, size=1.0), {"Activ": [(5, 5, 10, 13)]})
    status, figures, _, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)


def test_farthest_point_inside_an_edge(tmp_path, capsys):
    # Both ends of the bar are tied, its middle is 19 um from either tie
    shapes = lu_layout(tie(0, 0), tie(40, 0), {"Activ": [(3, 0, 39, 2)]})
    status, figures, _, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)


def test_n_plus_inside_nwell_ignored(tmp_path, capsys):
    well = {"NWell": [(30, -5, 80, 10)], "Activ": [(40, 0, 70, 2)]}
    shapes = lu_layout(tie(0, 0), {"Activ": [(10, 0, 21, 2)]}, well)
    status, figures, _, _ = check(tmp_path, capsys, shapes)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)


def test_tie_needs_a_contact(tmp_path, capsys):
    bare = {"Activ": [(18, 0, 20, 2)], "pSD": [(17.8, -0.2, 20.2, 2.2)]}
    shapes = lu_layout(tie(0, 0), bare, {"Activ": [(21, 0, 23, 2)]})
    status, figures, _, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


def test_tie_inside_nwell_ignored(tmp_path, capsys):
    well = merge({"NWell": [(16, -3, 21, 5)]}, tie(18, 0))
    shapes = lu_layout(tie(0, 0), well, {"Activ": [(22, 0, 23, 2)]})
    status, figures, _, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.002)


@pytest.mark.parametrize("left, right", [(30, 25), (25, 30)])
def test_worst_of_two_violations(tmp_path, capsys, left, right):
    # Tie from x = 50 to 52, N+ islands reaching left and right of it
    islands = {"Activ": [(50 - left, 0, 48, 2), (54, 0, 52 + right, 2)]}
    shapes = lu_layout(tie(50, 0), islands)
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)
    found = violations(others, "LU.b")
    assert len(found) == 2
    assert "30.000 um" in found[0] and "25.000 um" in found[1]
    far_x = 50.0 - left if left > right else 52.0 + right
    near_x = 52.0 + right if left > right else 50.0 - left
    assert spot(found[0]) == pytest.approx((far_x, 1.0), abs=0.005)
    assert spot(found[1]) == pytest.approx((near_x, 1.0), abs=0.005)


def test_no_tie_at_all(tmp_path, capsys):
    shapes = lu_layout({"Activ": [(10, 0, 12, 2)], "pSD": [(100, 100, 101, 101)],
                        "Cont": [(10.9, 0.9, 11.1, 1.1)]})
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert "lu_b_worst_um" not in figures
    assert len(violations(others, "LU.b")) == 1


def test_no_n_plus_fails(tmp_path, capsys):
    shapes = lu_layout(tie(0, 0))
    status, figures, _, err = check(tmp_path, capsys, shapes)
    assert status == 2
    assert not figures
    assert "no N+ active" in err


# ---- Metal1 -----------------------------------------------------------------

def beside(layer, width, space, run, neighbour=0.2, length=None, x=0.0):
    """Line of the given width and a narrow neighbour above it at a space and run."""
    length = length or run + 4
    top = width + space
    return {layer: [(x, 0, x + length, width), (x + 1, top, x + 1 + run, top + neighbour)]}


@pytest.mark.parametrize("width, broken", [(0.31, True), (0.30, False), (0.29, False)])
def test_metal1_width_threshold(tmp_path, capsys, width, broken):
    status, figures, others, _ = check(tmp_path, capsys, beside("Metal1", width, 0.20, 2.0))
    assert status == (1 if broken else 0)
    assert len(violations(others, "M1.e")) == (1 if broken else 0)
    if broken:
        assert figures["m1_e_min_space_um"] == pytest.approx(0.20, abs=1e-6)
        assert "run" in violations(others, "M1.e")[0]
    else:
        assert "m1_e_min_space_um: no Metal1 line wider than 0.3 um" in others


@pytest.mark.parametrize("run, broken", [(1.05, True), (1.0, False), (0.95, False)])
def test_metal1_run_threshold(tmp_path, capsys, run, broken):
    status, figures, others, _ = check(tmp_path, capsys, beside("Metal1", 0.5, 0.20, run))
    assert status == (1 if broken else 0)
    assert len(violations(others, "M1.e")) == (1 if broken else 0)
    if broken:
        assert f"over a {run:.3f} um run" in violations(others, "M1.e")[0]
    else:
        assert "m1_e_min_space_um" not in figures
        assert any(line.startswith("m1_e_min_space_um: no space below") for line in others)


def test_metal1_limit_is_0_22(tmp_path, capsys):
    status, figures, others, _ = check(tmp_path, capsys, beside("Metal1", 0.5, 0.23, 2.0))
    assert status == 0
    assert figures["m1_e_min_space_um"] == pytest.approx(0.23, abs=1e-6)


def test_metal1_violation_coordinates(tmp_path, capsys):
    _, _, others, _ = check(tmp_path, capsys, beside("Metal1", 0.5, 0.20, 2.0))
    assert violations(others, "M1.e") == [
        "violation M1.e  space 0.200 um over a 2.000 um run at (1.000, 0.500) (3.000, 0.700)"]


@pytest.mark.parametrize("first, second", [(0.15, 0.20), (0.20, 0.15)])
def test_metal1_worst_of_two_violations(tmp_path, capsys, first, second):
    shapes = {"Metal1": [(0, 0, 20, 0.5),
                         (1, 0.5 + first, 4, 0.7 + first),
                         (10, 0.5 + second, 13, 0.7 + second)]}
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["m1_e_min_space_um"] == pytest.approx(0.15, abs=1e-6)
    found = violations(others, "M1.e")
    assert len(found) == 2
    assert "space 0.150 um" in found[0] and "space 0.200 um" in found[1]


def test_two_wide_lines_facing(tmp_path, capsys):
    shapes = {"Metal1": [(0, 0, 5, 0.5), (0, 0.7, 5, 1.2)]}
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert figures["m1_e_min_space_um"] == pytest.approx(0.20, abs=1e-6)
    assert len(violations(others, "M1.e")) == 1


def test_notch_of_one_polygon(tmp_path, capsys):
    # U shape with a wide arm, its arms 0.2 um apart over 3 um
    shapes = {"Metal1": [(0, 0, 4, 0.5), (0, 0.5, 0.5, 1.2), (0, 0.7, 4, 0.9)]}
    status, _, others, _ = check(tmp_path, capsys, shapes)
    assert status == 1
    assert len(violations(others, "M1.e")) == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, run, broken", [
    (10.5, 10.5, True),
    (9.5, 20.0, False),
    (20.0, 9.5, False),
])
def test_wide_and_long(tmp_path, capsys, layer, width, run, broken):
    level = layer[-1]
    status, figures, others, _ = check(tmp_path, capsys, beside(layer, width, 0.5, run))
    assert status == (1 if broken else 0)
    assert len(violations(others, f"M{level}.f")) == (1 if broken else 0)
    assert not violations(others, f"M{level}.e")
    assert figures[f"m{level}_e_min_space_um"] == pytest.approx(0.5, abs=1e-6)
    if broken:
        assert figures[f"m{level}_f_min_space_um"] == pytest.approx(0.5, abs=1e-6)
    elif width < 10:
        assert f"m{level}_f_min_space_um: no {layer} line wider than 10 um" in others
    else:
        assert any(line.startswith(f"m{level}_f_min_space_um: no space below 1.8 um") for line in others)


# ---- Metal2 to Metal5 -------------------------------------------------------

@pytest.mark.parametrize("layer", METAL_N)
@pytest.mark.parametrize("width, broken", [(0.40, True), (0.39, False), (0.38, False)])
def test_metal_n_width_threshold(tmp_path, capsys, layer, width, broken):
    figure = f"m{layer[-1]}_e_min_space_um"
    status, figures, others, _ = check(tmp_path, capsys, beside(layer, width, 0.23, 2.0))
    assert status == (1 if broken else 0)
    assert len(violations(others, f"M{layer[-1]}.e")) == (1 if broken else 0)
    if broken:
        assert figures[figure] == pytest.approx(0.23, abs=1e-6)
    else:
        assert f"{figure}: no {layer} line wider than 0.39 um" in others


@pytest.mark.parametrize("run, broken", [(1.05, True), (0.95, False)])
def test_metal2_run_threshold(tmp_path, capsys, run, broken):
    status, _, others, _ = check(tmp_path, capsys, beside("Metal2", 0.5, 0.23, run))
    assert status == (1 if broken else 0)
    assert len(violations(others, "M2.e")) == (1 if broken else 0)


def test_metal2_limit_is_0_24(tmp_path, capsys):
    status, figures, _, _ = check(tmp_path, capsys, beside("Metal2", 0.5, 0.25, 2.0))
    assert status == 0
    assert figures["m2_e_min_space_um"] == pytest.approx(0.25, abs=1e-6)


# ---- TopMetal2 --------------------------------------------------------------

@pytest.mark.parametrize("width, run, broken", [
    (5.5, 55.0, True),
    (4.5, 55.0, False),
    (5.5, 45.0, False),
])
def test_topmetal2(tmp_path, capsys, width, run, broken):
    shapes = beside("TopMetal2", width, 4.0, run, neighbour=2.0)
    status, figures, others, _ = check(tmp_path, capsys, shapes)
    assert status == (1 if broken else 0)
    assert len(violations(others, "TM2.bR")) == (1 if broken else 0)
    if broken:
        assert figures["tm2_br_min_space_um"] == pytest.approx(4.0, abs=1e-6)
    elif width < 5:
        assert "tm2_br_min_space_um: no TopMetal2 line wider than 5 um" in others


# ---- files and layers -------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    status = layout_rules.main([str(tmp_path / "absent.gds")])
    out, err = capsys.readouterr()
    assert status == 2
    assert out == ""
    assert "no such file" in err


def test_garbage_file(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status = layout_rules.main([str(path)])
    out, err = capsys.readouterr()
    assert status == 2
    assert out == ""
    assert "not a readable layout" in err


def test_missing_needed_layer(tmp_path, capsys):
    shapes = lu_layout({"Activ": [(0, 0, 2, 2), (10, 0, 12, 2)], "pSD": [(0, 0, 2, 2)]})
    not_drawn = [name for name in NEEDED if name not in shapes and name != "Cont"]
    status, figures, others, err = check(tmp_path, capsys, shapes, not_drawn=not_drawn)
    assert status == 2
    assert not figures and not others
    assert "Cont 6/0" in err


def test_missing_metal_fails_unless_named(tmp_path, capsys):
    shapes = merge(lu_layout(tie(0, 0), {"Activ": [(10, 0, 21, 2)]}),
                   beside("Metal1", 0.5, 0.3, 2.0), beside("Metal2", 0.5, 0.3, 2.0))
    status, _, _, err = check(tmp_path, capsys, shapes, not_drawn=[])
    assert status == 2
    assert "Metal3 30/0" in err and "TopMetal2 134/0" in err

    status, figures, others, _ = check(tmp_path, capsys, shapes,
                                       not_drawn=["Metal3", "Metal4", "Metal5", "TopMetal2"])
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert figures["m2_e_min_space_um"] == pytest.approx(0.3, abs=1e-6)
    assert "m4_e_min_space_um: not measured, Metal4 named as not drawn" in others
    assert "tm2_br_min_space_um: not measured, TopMetal2 named as not drawn" in others


def test_not_drawn_layer_with_shapes_fails(tmp_path, capsys):
    shapes = beside("Metal1", 0.5, 0.3, 2.0)
    status, _, _, err = check(tmp_path, capsys, shapes, not_drawn=list(NEEDED))
    assert status == 2
    assert "Metal1" in err


def test_unknown_layer_name_fails(tmp_path, capsys):
    status, _, _, err = check(tmp_path, capsys, beside("Metal1", 0.5, 0.3, 2.0),
                              not_drawn=["Metal9"] + [name for name in NEEDED if name != "Metal1"])
    assert status == 2
    assert "unknown layer Metal9" in err


def test_command_line_exit_status(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", beside("Metal1", 0.5, 0.3, 2.0))
    broken = write_gds(tmp_path / "broken.gds", beside("Metal1", 0.5, 0.2, 2.0))
    others = [name for name in NEEDED if name != "Metal1"]
    for path, expected in ((clean, 0), (broken, 1)):
        result = subprocess.run([sys.executable, "-m", "fujeta.layout_rules", str(path), "--not-drawn"] + others,
                                cwd=ROOT, capture_output=True, text=True, check=False)
        assert result.returncode == expected, result.stderr
        assert "m1_e_min_space_um = " in result.stdout
