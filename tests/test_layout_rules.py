import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
WRITER = ROOT / "tests" / "gds_writer.py"

ACTIV = (1, 0)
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
        pytest.fail("PYTHON_EXE is not set: the rule script needs a Python with klayout.db")
    return python


def box(layer, left, bottom, right, top):
    return [layer[0], layer[1], left, bottom, right, top]


def write_gds(folder, boxes, cells=None):
    path = folder / "case.gds"
    spec = {"file": str(path), "cells": cells or {"TOP": boxes}}
    (folder / "case.json").write_text(json.dumps(spec))
    subprocess.run([klayout_python(), str(WRITER), str(folder / "case.json")], check=True)
    return path


def run_rules(path, *options):
    return subprocess.run([klayout_python(), str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


def figures(folder, boxes):
    result = run_rules(write_gds(folder, boxes))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def pair(layer, width, gap, run, neighbour_width=0.2):
    """A line of the given width and a narrow neighbour beside it over the given run."""
    return [box(layer, 0, 0, width, run),
            box(layer, width + gap, 0, width + gap + neighbour_width, run)]


# WIDE-METAL SPACING, ONE BREAKING AND ONE KEEPING CASE A CLAUSE
@pytest.mark.parametrize("gap, expected", [(0.20, 1), (0.22, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, expected):
    values = figures(tmp_path, pair(M1, 0.5, gap, 5.0))
    assert values["wide_lines_m1"] == 1
    assert values["wide_space_violations_m1"] == expected
    assert values["wide_space_violations"] == expected


def test_metal1_lines_of_exactly_the_width_are_not_wide(tmp_path):
    values = figures(tmp_path, pair(M1, 0.3, 0.19, 5.0, neighbour_width=0.3))
    assert values["wide_lines_m1"] == 0
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.2, 1)])
def test_metal1_run_must_pass_one_micron(tmp_path, run, expected):
    boxes = [box(M1, 0, 0, 0.5, 5.0), box(M1, 0.7, 2.0, 0.9, 2.0 + run)]
    assert figures(tmp_path, boxes)["wide_space_violations_m1"] == expected


@pytest.mark.parametrize("name, layer", [("m2", M2), ("m3", M3), ("m4", M4), ("m5", M5)])
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.24, 0)])
def test_upper_metal_beside_wide_line(tmp_path, name, layer, gap, expected):
    values = figures(tmp_path, pair(layer, 0.5, gap, 5.0, neighbour_width=0.3))
    assert values[f"wide_space_violations_{name}"] == expected
    assert values["wide_space_violations_m1"] == 0


def test_upper_metal_line_of_0_39_um_is_not_wide(tmp_path):
    values = figures(tmp_path, pair(M2, 0.39, 0.22, 5.0, neighbour_width=0.3))
    assert values["wide_lines_m2"] == 0
    assert values["wide_space_violations"] == 0


@pytest.mark.parametrize("name, layer", [("m1_10um", M1), ("m3_10um", M3)])
@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.6, 0)])
def test_space_beside_a_line_wider_than_10_um(tmp_path, name, layer, gap, expected):
    values = figures(tmp_path, pair(layer, 12.0, gap, 20.0, neighbour_width=0.5))
    assert values[f"wide_space_violations_{name}"] == expected
    assert values["wide_space_violations"] == expected


def test_10_um_clause_needs_a_run_above_10_um(tmp_path):
    boxes = [box(M3, 0, 0, 12.0, 20.0), box(M3, 12.5, 5.0, 13.0, 14.0)]
    values = figures(tmp_path, boxes)
    assert values["wide_space_violations_m3_10um"] == 0


@pytest.mark.parametrize("gap, expected", [(4.0, 1), (5.0, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, expected):
    values = figures(tmp_path, pair(TM2, 6.0, gap, 60.0, neighbour_width=3.0))
    assert values["wide_lines_tm2"] == 1
    assert values["wide_space_violations_tm2"] == expected


def test_topmetal2_run_must_pass_50_um(tmp_path):
    boxes = [box(TM2, 0, 0, 6.0, 60.0), box(TM2, 10.0, 5.0, 13.0, 45.0)]
    assert figures(tmp_path, boxes)["wide_space_violations_tm2"] == 0


# LU.B
def nplus(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top)]


def tie(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top), box(PSD, left, bottom, right, top)]


@pytest.mark.parametrize("distance, expected", [(15.0, 0), (25.0, 1)])
def test_nplus_area_near_and_far_from_a_tie(tmp_path, distance, expected):
    boxes = nplus(0, 0, 2, 2) + tie(2 + distance, 0, 4 + distance, 2)
    values = figures(tmp_path, boxes)
    assert values["lub_areas_checked"] == 1
    assert values["lub_violations"] == expected


def test_every_part_of_a_long_area_must_be_in_reach(tmp_path):
    boxes = nplus(0, 0, 40, 2) + tie(-4, 0, -2, 2)
    assert figures(tmp_path, boxes)["lub_violations"] == 1


def test_reach_is_a_true_distance_across_a_corner(tmp_path):
    # 15 um across and 15 um up is 21.2 um, beyond reach though each axis is within it
    boxes = nplus(0, 0, 2, 2) + tie(17, 17, 19, 19)
    assert figures(tmp_path, boxes)["lub_violations"] == 1


def test_nplus_inside_an_nwell_is_not_checked(tmp_path):
    boxes = nplus(0, 0, 2, 2) + [box(NWELL, -1, -1, 3, 3)]
    values = figures(tmp_path, boxes)
    assert values["lub_areas_checked"] == 0
    assert values["lub_violations"] == 0


def test_unequal_areas_counted_in_either_order(tmp_path):
    near_first = nplus(0, 0, 2, 2) + nplus(60, 0, 62, 2) + tie(5, 0, 7, 2)
    far_first = nplus(0, 0, 2, 2) + nplus(60, 0, 62, 2) + tie(55, 0, 57, 2)
    for boxes in (near_first, far_first):
        values = figures(tmp_path, boxes)
        assert values["lub_areas_checked"] == 2
        assert values["lub_violations"] == 1


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "lub_violations" not in result.stdout


def test_two_top_cells_need_a_name(tmp_path):
    cells = {"A": pair(M1, 0.5, 0.2, 5.0), "B": pair(M1, 0.5, 0.3, 5.0)}
    path = write_gds(tmp_path, None, cells=cells)
    result = run_rules(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
    named = run_rules(path, "--top", "B")
    assert named.returncode == 0
    assert "wide_space_violations = 0" in named.stdout


def test_unknown_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, pair(M1, 0.5, 0.2, 5.0))
    result = run_rules(path, "--top", "alodac_array")
    assert result.returncode != 0
    assert "no cell alodac_array" in result.stderr
