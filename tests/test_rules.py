"""Tests of the layout rule measurements"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="core"):
    """Write boxes and regions, given as (layer, shape) in um, to a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, shape in shapes:
        target = cell.shapes(layout.layer(*layer))
        if isinstance(shape, db.Region):
            target.insert(shape)
        else:
            target.insert(db.DBox(*shape))
    layout.write(str(path))
    print(f"built {path.name}: {len(shapes)} shapes in {top}")
    return path


def run(*arguments):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT,
        env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    print(done.stderr, end="")
    return done


def figures(*arguments):
    done = run(*arguments)
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), done.stdout
    return {name: float(value) for name, value in pairs}


def measure(tmp_path, shapes, name="layout.gds"):
    return figures(write_gds(tmp_path / name, shapes), "core")


# N+ areas and ties

def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def strip(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def ring(outer, inner):
    shape = db.Region(db.Box(*(round(value * 1000) for value in outer)))
    shape -= db.Region(db.Box(*(round(value * 1000) for value in inner)))
    return [(ACTIV, shape), (PSD, shape)]


def test_strip_with_tie_at_left_end_measures_far_end(tmp_path):
    print("N+ 30 x 1 um, tie 1 um left of it")
    values = measure(tmp_path, strip(0, 0, 30, 1) + tie(-3, 0, -1, 1))
    assert values["lu_max_um"] == pytest.approx(31.0, abs=0.005)
    assert values["lu_nplus_areas"] == 1
    assert values["lu_ties"] == 1
    assert values["lu_violations"] == 1


def test_strip_with_tie_at_right_end_measures_far_end(tmp_path):
    print("N+ 30 x 1 um, tie 2 um right of it")
    values = measure(tmp_path, strip(0, 0, 30, 1) + tie(32, 0, 34, 1))
    assert values["lu_max_um"] == pytest.approx(32.0, abs=0.005)


@pytest.mark.parametrize("order", ["long_first", "short_first"])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    print(f"N+ 30 um with a 1 um gap and 12 um with 0.5 um, {order}")
    long = strip(0, 0, 30, 1) + tie(-3, 0, -1, 1)
    short = strip(0, 10, 12, 11) + tie(-2.5, 10, -0.5, 11)
    shapes = long + short if order == "long_first" else short + long
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(31.0, abs=0.005)
    assert values["lu_nplus_areas"] == 2
    assert values["lu_violations"] == 1


def test_distance_to_a_corner_tie_is_euclidean(tmp_path):
    print("N+ 30 x 10 um, 1 um tie square off its lower left corner")
    values = measure(tmp_path, strip(0, 0, 30, 10) + tie(-2, -2, -1, -1))
    assert values["lu_max_um"] == pytest.approx(math.hypot(31, 11), abs=0.005)


def test_centre_of_area_inside_tie_ring_is_worst(tmp_path):
    print("N+ 20 x 20 um inside a tie ring 1 um away, worst at the centre")
    shapes = strip(0, 0, 20, 20) + ring((-2, -2, 22, 22), (-1, -1, 21, 21))
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(11.0, abs=0.005)
    assert values["lu_violations"] == 0


def test_strip_between_two_ties_is_worst_between_them(tmp_path):
    print("N+ 30 x 1 um, ties 1 um left and 3 um right, worst at x = 16 um")
    shapes = strip(0, 0, 30, 1) + tie(-3, 0, -1, 1) + tie(33, 0, 35, 1)
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(17.0, abs=0.005)


def test_interior_worst_point_off_the_centre(tmp_path):
    print("N+ 40 x 20 um in a tie ring 1 um away, tie in a hole at x = 30 um")
    area = db.Region(db.Box(0, 0, 40000, 20000))
    area -= db.Region(db.Box(29000, 9000, 31000, 11000))
    shapes = ([(ACTIV, area)] + tie(29.5, 9.5, 30.5, 10.5)
              + ring((-2, -2, 42, 22), (-1, -1, 41, 21)))
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(11.0, abs=0.005)
    assert values["lu_ties"] == 2


def test_nplus_inside_nwell_is_excluded(tmp_path):
    print("N+ 30 um with a tie, and N+ 40 um inside an NWell far away")
    shapes = (strip(0, 0, 30, 1) + tie(-3, 0, -1, 1)
              + strip(0, 50, 40, 51) + [(NWELL, (-1, 49, 41, 52))])
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(31.0, abs=0.005)
    assert values["lu_nplus_areas"] == 1


def test_tie_inside_nwell_does_not_count(tmp_path):
    print("N+ 30 um with a far tie outside and a near p+ area inside an NWell")
    shapes = (strip(0, 0, 30, 1) + tie(-3, 0, -1, 1)
              + tie(31, 0, 32, 1) + [(NWELL, (30.5, -0.5, 32.5, 1.5))])
    values = measure(tmp_path, shapes)
    assert values["lu_max_um"] == pytest.approx(31.0, abs=0.005)


@pytest.mark.parametrize("length, violations", [(25, 1), (19, 0)])
def test_strip_butted_to_tie_is_judged_at_its_far_end(tmp_path, length,
                                                       violations):
    print(f"N+ {length} x 1 um butted to a tie at one end")
    values = measure(tmp_path, strip(0, 0, length, 1) + tie(-1, 0, 0, 1))
    assert values["lu_max_um"] == pytest.approx(length, abs=0.005)
    assert values["lu_violations"] == violations


def test_nplus_without_any_tie_fails(tmp_path):
    print("N+ 30 um and no tie")
    path = write_gds(tmp_path / "untied.gds", strip(0, 0, 30, 1))
    done = run(path, "core")
    assert done.returncode == 1
    assert "no substrate tie" in done.stderr
    assert "lu_max_um" not in done.stdout


def test_layout_without_nplus_prints_zero_areas(tmp_path):
    print("Metal1 only")
    values = measure(tmp_path, [(METAL1, (0, 0, 1, 5))])
    assert values["lu_max_um"] == 0
    assert values["lu_nplus_areas"] == 0


# Wide metal

def lines(layer, *spans, length=5.0):
    """Return vertical lines given as (x1, x2) spans, all one length."""
    return [(layer, (x1, 0, x2, length)) for x1, x2 in spans]


@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.25, 0)])
def test_m1_wide_line_beside_narrow_neighbour(tmp_path, space, violations):
    print(f"Metal1 1 um wide, 0.2 um neighbour at {space} um, 5 um run")
    values = measure(tmp_path, lines(METAL1, (0, 1), (1 + space, 1.2 + space)))
    assert values["m1_wide_lines"] == 1
    assert values["m1_wide_space_um"] == pytest.approx(space, abs=1e-4)
    assert values["m1_wide_violations"] == violations


def test_two_wide_lines_facing_each_other_count_once(tmp_path):
    print("Metal1 two lines 1 um wide at 0.2 um")
    values = measure(tmp_path, lines(METAL1, (0, 1), (1.2, 2.2)))
    assert values["m1_wide_lines"] == 2
    assert values["m1_wide_space_um"] == pytest.approx(0.2, abs=1e-4)
    assert values["m1_wide_violations"] == 1


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_least_space_in_either_order(tmp_path, order):
    print(f"Metal1 pairs at 0.20 and 0.24 um, {order}")
    near = lines(METAL1, (0, 1), (1.2, 1.4))
    far = lines(METAL1, (10, 11), (11.24, 11.44))
    values = measure(tmp_path, near + far if order == "near_first" else far + near)
    assert values["m1_wide_space_um"] == pytest.approx(0.20, abs=1e-4)
    assert values["m1_wide_violations"] == 1
    assert values["m1_wide_lines"] == 2


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line(tmp_path, layer, space, violations):
    print(f"layer {layer} 1 um wide, 0.2 um neighbour at {space} um")
    values = measure(tmp_path, lines(layer, (0, 1), (1 + space, 1.2 + space)))
    assert values["mx_wide_lines"] == 1
    assert values["mx_wide_space_um"] == pytest.approx(space, abs=1e-4)
    assert values["mx_wide_violations"] == violations
    assert values["m1_wide_lines"] == 0


@pytest.mark.parametrize("layer", [METAL1, METAL4])
@pytest.mark.parametrize("space, violations", [(0.5, 1), (0.7, 0)])
def test_huge_lines(tmp_path, layer, space, violations):
    print(f"layer {layer} two lines 12 um wide at {space} um, 15 um run")
    values = measure(tmp_path, lines(layer, (0, 12), (12 + space, 24 + space),
                                     length=15))
    assert values["mx_huge_lines"] == 2
    assert values["mx_huge_space_um"] == pytest.approx(space, abs=1e-4)
    assert values["mx_huge_violations"] == violations


@pytest.mark.parametrize("space, violations", [(4.0, 1), (6.0, 0)])
def test_topmetal2_wide_lines(tmp_path, space, violations):
    print(f"TopMetal2 two lines 6 um wide at {space} um, 60 um run")
    values = measure(tmp_path, lines(TOPMETAL2, (0, 6), (6 + space, 12 + space),
                                     length=60))
    assert values["tm2_wide_lines"] == 2
    assert values["tm2_wide_space_um"] == pytest.approx(space, abs=1e-4)
    assert values["tm2_wide_violations"] == violations


def test_topmetal2_run_under_50_um_does_not_count(tmp_path):
    print("TopMetal2 two lines 6 um wide at 4 um, 40 um run")
    values = measure(tmp_path, lines(TOPMETAL2, (0, 6), (10, 16), length=40))
    assert values["tm2_wide_lines"] == 2
    assert values["tm2_wide_space_um"] == pytest.approx(10.0)
    assert values["tm2_wide_violations"] == 0


@pytest.mark.parametrize("layer, width, key, horizon", [
    (METAL1, 0.3, "m1_wide", 0.44),
    (METAL2, 0.39, "mx_wide", 0.48),
])
def test_lines_at_the_width_limit_are_not_wide(tmp_path, layer, width, key,
                                                horizon):
    print(f"layer {layer} two lines exactly {width} um wide at 0.18 um")
    values = measure(tmp_path, lines(layer, (0, width),
                                     (width + 0.18, 2 * width + 0.18)))
    assert values[f"{key}_lines"] == 0
    assert values[f"{key}_space_um"] == pytest.approx(horizon)
    assert values[f"{key}_violations"] == 0


def test_line_just_over_the_width_limit_is_wide(tmp_path):
    print("Metal1 0.31 um wide, neighbour at 0.2 um")
    values = measure(tmp_path, lines(METAL1, (0, 0.31), (0.51, 0.71)))
    assert values["m1_wide_lines"] == 1
    assert values["m1_wide_violations"] == 1


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.0, 0), (1.2, 1)])
def test_run_must_pass_one_micron(tmp_path, run, violations):
    print(f"Metal1 1 um wide over {run} um, long 0.2 um neighbour at 0.2 um")
    shapes = [(METAL1, (0, 0, 1, run)), (METAL1, (1.2, -2, 1.4, 4))]
    values = measure(tmp_path, shapes)
    assert values["m1_wide_violations"] == violations
    expected = 0.2 if violations else 0.44
    assert values["m1_wide_space_um"] == pytest.approx(expected, abs=1e-4)


# Bad inputs

def test_missing_gds_fails(tmp_path):
    print("no GDS file")
    done = run(tmp_path / "absent.gds", "core")
    assert done.returncode == 1
    assert "not found" in done.stderr
    assert done.stdout == ""


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    print(f"built {path.name}: 4096 random bytes")
    done = run(path, "core")
    assert done.returncode == 1
    assert "not a GDS" in done.stderr
    assert done.stdout == ""


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", lines(METAL1, (0, 1), (1.2, 2.2)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    print(f"built {cut.name}: first half of {path.name}")
    done = run(cut, "core")
    assert done.returncode == 1
    assert "can't be read" in done.stderr
    assert done.stdout == ""


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", lines(METAL1, (0, 1)), top="other")
    done = run(path, "core")
    assert done.returncode == 1
    assert "no cell core" in done.stderr
    assert done.stdout == ""


def test_empty_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [])
    done = run(path, "core")
    assert done.returncode == 1
    assert "holds no shapes" in done.stderr


def test_missing_argument_fails(tmp_path):
    print("GDS path given without a top cell")
    done = run(tmp_path / "layout.gds")
    assert done.returncode == 2
    assert done.stdout == ""


@pytest.mark.parametrize("text, passes", [
    (".subckt core vdd vss z1 z2\n.ends core\n", True),
    (".SUBCKT CORE vdd vss\n.ENDS\n", True),
    (".subckt core2 vdd vss\n.ends core2\n", False),
    (None, False),
])
def test_netlist_must_define_the_top_cell(tmp_path, text, passes):
    path = write_gds(tmp_path / "layout.gds", lines(METAL1, (0, 1)))
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    done = run(path, "core", "--netlist", netlist)
    assert (done.returncode == 0) == passes
    assert ("m1_wide_lines" in done.stdout) == passes
