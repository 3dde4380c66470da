import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import glitch_corners  # noqa: E402


def post_log(folder, corner, values):
    path = folder / corner / "spec" / "glitch" / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def values(area=3.0, skew=10.0):
    result = {f"area_{a}_to_{b}_pvs": area for a, b in glitch_corners.CHANGES}
    result.update(skew_ps=skew, skew_down_ps=skew, cell_move_0_to_1_mv=-6.0, glitch_area_pvs=area)
    return result


def test_figures_are_read_from_the_post_log(tmp_path):
    post_log(tmp_path, "slow_cold", values(area=4.5))
    found = glitch_corners.figures(tmp_path, "slow_cold")
    assert found["area_127_to_128_pvs"] == 4.5 and found["skew_ps"] == 10.0


def test_a_missing_figure_stops(tmp_path):
    broken = values()
    del broken["area_239_to_240_pvs"]
    post_log(tmp_path, "fast_hot", broken)
    with pytest.raises(SystemExit, match="area_239_to_240_pvs"):
        glitch_corners.figures(tmp_path, "fast_hot")


def test_a_missing_run_stops(tmp_path):
    with pytest.raises(SystemExit, match="no"):
        glitch_corners.figures(tmp_path, "slow_cold")


def test_goals_met_and_missed_are_written():
    results = {"slow_cold": values(area=3.0, skew=10.0), "fast_hot": values(area=3.0, skew=10.0)}
    results["fast_hot"]["area_15_to_16_pvs"] = 25.0
    results["slow_cold"]["skew_down_ps"] = 55.0
    text, misses = glitch_corners.note(results, "abc1234")
    assert "from commit abc1234" in text
    assert misses == ["fast_hot: 15 to 16, 25.00 pVs", "slow_cold: skew at 128 to 127 (ps), 55.0 ps"]
    assert "| 15 to 16 | 3.00 | 25.00 |" in text


def test_nothing_missed_says_none():
    results = {corner: values() for corner in glitch_corners.CORNERS}
    text, misses = glitch_corners.note(results, "abc1234")
    assert misses == [] and "Goals missed: none." in text


def test_an_exit_on_a_missed_row_is_accepted(tmp_path):
    (tmp_path / "slow_cold.log").write_text("glitch slow_cold: skew_ps=60\nrow skew, missed on the schematic: 60 ps (at most 20) at slow_cold\n")
    assert glitch_corners.refused(tmp_path, "slow_cold", 1) is None
    assert glitch_corners.refused(tmp_path, "slow_cold", 0) is None


def test_an_exit_without_a_missed_row_fails(tmp_path):
    (tmp_path / "fast_hot.log").write_text("ngspice: timestep too small\n")
    assert "no missed row" in glitch_corners.refused(tmp_path, "fast_hot", 1)
    (tmp_path / "fast_hot.log").write_text("row skew, not measured: 1 of 1 runs gave no value\n")
    assert "no missed row" in glitch_corners.refused(tmp_path, "fast_hot", 1)
