import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
WRITER = ROOT / "tests" / "gds_writer.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
M2 = (10, 0)
M3 = (30, 0)
M4 = (50, 0)
M5 = (67, 0)
TM2 = (134, 0)


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, and the rule script needs a Python with klayout.db")
    return python


def box(layer, left, bottom, right, top):
    return [layer[0], layer[1], left, bottom, right, top]


def write_gds(folder, cells, instances=()):
    path = folder / "case.gds"
    spec = {"file": str(path), "cells": cells, "instances": list(instances)}
    (folder / "case.json").write_text(json.dumps(spec))
    subprocess.run([klayout_python(), str(WRITER), str(folder / "case.json")], check=True)
    return path


def run_rules(*arguments):
    return subprocess.run([klayout_python(), str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def figures(folder, boxes):
    result = run_rules(write_gds(folder, {"TOP": boxes}), "TOP")
    assert result.returncode in (0, 1), result.stderr
    values = parse(result.stdout)
    broken = values["lub_violations"] + values["wide_space_violations"]
    assert result.returncode == (1 if broken else 0)
    return values


def pair(layer, width, gap, run, neighbour_width=0.2):
    """A line of the given width with a narrower one to its right over the given run."""
    return [box(layer, 0, 0, width, run),
            box(layer, width + gap, 0, width + gap + neighbour_width, run)]


# METAL1
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, gap, expected):
    values = figures(tmp_path, pair(M1, 0.5, gap, 5.0))
    assert values["wide_lines_m1"] == 1
    assert values["wide_space_violations_m1"] == expected
    assert values["wide_space_violations"] == expected


@pytest.mark.parametrize("width, lines, expected", [(0.30, 0, 0), (0.31, 1, 1)])
def test_metal1_line_must_be_wider_than_0_3_um(tmp_path, width, lines, expected):
    values = figures(tmp_path, pair(M1, width, 0.19, 5.0))
    assert values["wide_lines_m1"] == lines
    assert values["wide_space_violations_m1"] == expected


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_metal1_run_must_pass_one_micron(tmp_path, run, expected):
    boxes = [box(M1, 0, 0, 0.5, 5.0), box(M1, 0.7, 2.0, 0.9, 2.0 + run)]
    assert figures(tmp_path, boxes)["wide_space_violations_m1"] == expected


def test_neighbours_on_either_side_in_both_orders(tmp_path):
    close_left = [box(M1, -0.41, 0, -0.21, 5), box(M1, 0, 0, 0.5, 5), box(M1, 0.73, 0, 0.93, 5)]
    close_right = [box(M1, -0.43, 0, -0.23, 5), box(M1, 0, 0, 0.5, 5), box(M1, 0.71, 0, 0.91, 5)]
    for boxes in (close_left, close_right):
        values = figures(tmp_path, boxes)
        assert values["wide_lines_m1"] == 1
        assert values["wide_space_violations_m1"] == 1


# METAL2 TO METAL5
@pytest.mark.parametrize("name, layer", [("m2", M2), ("m3", M3), ("m4", M4), ("m5", M5)])
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, name, layer, gap, expected):
    values = figures(tmp_path, pair(layer, 0.5, gap, 5.0, neighbour_width=0.3))
    assert values[f"wide_lines_{name}"] == 1
    assert values[f"wide_space_violations_{name}"] == expected
    assert values["wide_space_violations"] == expected


@pytest.mark.parametrize("width, lines", [(0.39, 0), (0.40, 1)])
def test_upper_metal_line_must_be_wider_than_0_39_um(tmp_path, width, lines):
    values = figures(tmp_path, pair(M2, width, 0.22, 5.0, neighbour_width=0.3))
    assert values["wide_lines_m2"] == lines
    assert values["wide_space_violations_m2"] == lines


def test_metal1_rule_does_not_apply_to_metal2(tmp_path):
    # 0.35 um is wide on Metal1 and not on Metal2
    values = figures(tmp_path, pair(M1, 0.35, 0.21, 5.0) + pair(M2, 0.35, 0.21, 5.0))
    assert values["wide_space_violations_m1"] == 1
    assert values["wide_lines_m2"] == 0
    assert values["wide_space_violations_m2"] == 0


# LINES WIDER THAN 10 UM
@pytest.mark.parametrize("name, layer", [("m1_10um", M1), ("m3_10um", M3), ("m5_10um", M5)])
@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_space_beside_a_line_wider_than_10_um(tmp_path, name, layer, gap, expected):
    values = figures(tmp_path, pair(layer, 12.0, gap, 20.0, neighbour_width=0.5))
    assert values[f"wide_lines_{name}"] == 1
    assert values[f"wide_space_violations_{name}"] == expected
    assert values["wide_space_violations"] == expected


@pytest.mark.parametrize("width, expected", [(10.0, 0), (10.1, 1)])
def test_10_um_clause_needs_a_line_wider_than_10_um(tmp_path, width, expected):
    values = figures(tmp_path, pair(M3, width, 0.5, 20.0, neighbour_width=0.5))
    assert values["wide_space_violations_m3_10um"] == expected


@pytest.mark.parametrize("run, expected", [(9.9, 0), (10.1, 1)])
def test_10_um_clause_needs_a_run_above_10_um(tmp_path, run, expected):
    boxes = [box(M3, 0, 0, 12.0, 20.0), box(M3, 12.5, 5.0, 13.0, 5.0 + run)]
    values = figures(tmp_path, boxes)
    assert values["wide_space_violations_m3_10um"] == expected
    assert values["wide_space_violations_m3"] == 0


# TOPMETAL2
@pytest.mark.parametrize("gap, expected", [(4.99, 1), (5.01, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, gap, expected):
    values = figures(tmp_path, pair(TM2, 6.0, gap, 60.0, neighbour_width=3.0))
    assert values["wide_lines_tm2"] == 1
    assert values["wide_space_violations_tm2"] == expected


@pytest.mark.parametrize("width, expected", [(5.0, 0), (5.1, 1)])
def test_topmetal2_line_must_be_wider_than_5_um(tmp_path, width, expected):
    values = figures(tmp_path, pair(TM2, width, 4.0, 60.0, neighbour_width=3.0))
    assert values["wide_space_violations_tm2"] == expected


@pytest.mark.parametrize("run, expected", [(49.9, 0), (50.1, 1)])
def test_topmetal2_run_must_pass_50_um(tmp_path, run, expected):
    boxes = [box(TM2, 0, 0, 6.0, 60.0), box(TM2, 10.0, 5.0, 13.0, 5.0 + run)]
    assert figures(tmp_path, boxes)["wide_space_violations_tm2"] == expected


# LU.B
def nplus(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top)]


def tie(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top), box(PSD, left, bottom, right, top)]


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_far_side_of_an_nplus_area_against_20_um(tmp_path, reach, expected):
    # the area's far edge is 2 um further from the tie than its near edge
    boxes = nplus(0, 0, 2, 2) + tie(reach, 0, reach + 2, 2)
    values = figures(tmp_path, boxes)
    assert values["lub_n_areas"] == 1
    assert values["lub_violations"] == expected


def test_every_part_of_a_long_area_must_be_in_reach(tmp_path):
    boxes = nplus(0, 0, 40, 2) + tie(-4, 0, -2, 2)
    assert figures(tmp_path, boxes)["lub_violations"] == 1


def test_reach_is_a_true_distance_across_a_corner(tmp_path):
    # 15 um across and 15 um up is 21.2 um, beyond reach though each axis is within it
    boxes = nplus(0, 0, 2, 2) + tie(17, 17, 19, 19)
    assert figures(tmp_path, boxes)["lub_violations"] == 1


def test_unequal_areas_counted_in_either_order(tmp_path):
    near_first = nplus(0, 0, 2, 2) + nplus(60, 0, 62, 2) + tie(5, 0, 7, 2)
    far_first = nplus(0, 0, 2, 2) + nplus(60, 0, 62, 2) + tie(55, 0, 57, 2)
    for boxes in (near_first, far_first):
        values = figures(tmp_path, boxes)
        assert values["lub_n_areas"] == 2
        assert values["lub_violations"] == 1


def test_a_tie_inside_an_nwell_does_not_count(tmp_path):
    boxes = nplus(0, 0, 2, 2) + tie(7, 0, 9, 2) + [box(NWELL, 6, -1, 10, 3)]
    assert figures(tmp_path, boxes)["lub_violations"] == 1


def test_part_of_an_area_outside_the_well_is_checked(tmp_path):
    boxes = nplus(0, 0, 30, 2) + [box(NWELL, -1, -1, 25, 3)]
    values = figures(tmp_path, boxes)
    assert values["lub_n_areas"] == 1
    assert values["lub_violations"] == 1


def test_nsd_block_is_not_nplus(tmp_path):
    boxes = nplus(0, 0, 2, 2) + [box(NSD_BLOCK, -1, -1, 3, 3)]
    values = figures(tmp_path, boxes)
    assert values["lub_n_areas"] == 0


def test_no_nplus_outside_a_well_is_said_plainly(tmp_path):
    path = write_gds(tmp_path, {"TOP": nplus(0, 0, 2, 2) + [box(NWELL, -1, -1, 3, 3)]})
    result = run_rules(path, "TOP")
    assert result.returncode == 0
    assert parse(result.stdout)["lub_n_areas"] == 0
    assert "nothing to measure" in result.stdout


def test_shapes_in_placed_cells_are_measured(tmp_path):
    cells = {"TOP": tie(0, 0, 2, 2), "UNIT": nplus(0, 0, 2, 2) + pair(M1, 0.5, 0.21, 5.0)}
    path = write_gds(tmp_path, cells, instances=[["TOP", "UNIT", 10, 0], ["TOP", "UNIT", 40, 0]])
    values = parse(run_rules(path, "TOP").stdout)
    assert values["lub_n_areas"] == 2
    assert values["lub_violations"] == 1
    assert values["wide_lines_m1"] == 2
    assert values["wide_space_violations_m1"] == 2


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "none.gds", "TOP")
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run_rules(path, "TOP")
    assert result.returncode != 0
    assert "lub_violations" not in result.stdout


def test_unknown_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, {"TOP": pair(M1, 0.5, 0.21, 5.0)})
    result = run_rules(path, "alodac_array")
    assert result.returncode != 0
    assert "no cell alodac_array" in result.stderr
    assert "wide_space_violations" not in result.stdout


def test_missing_top_cell_argument_fails(tmp_path):
    path = write_gds(tmp_path, {"TOP": pair(M1, 0.5, 0.21, 5.0)})
    assert run_rules(path).returncode != 0


def test_only_the_named_cell_is_measured(tmp_path):
    cells = {"A": pair(M1, 0.5, 0.21, 5.0), "B": pair(M1, 0.5, 0.23, 5.0)}
    path = write_gds(tmp_path, cells)
    assert parse(run_rules(path, "A").stdout)["wide_space_violations"] == 1
    assert parse(run_rules(path, "B").stdout)["wide_space_violations"] == 0
