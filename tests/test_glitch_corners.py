import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import glitch_corners  # noqa: E402

ROW = "| skew row | at most 20 | {value} | ps | {corner} | {value} | {value} | {status} |"


def logged(folder, corner, values, code=0, status="met on the schematic"):
    """A run folder as crossings.simulate leaves it."""
    tag = f"glitch_{corner}"
    printed = ", ".join(f"{name}={value}" for name, value in values.items())
    (folder / f"{tag}.log").write_text(f"signoff sim ... glitch --corner {corner}\nglitch {corner}: {printed}\n")
    (folder / f"{tag}.exit").write_text(f"{code}\n")
    (folder / f"{tag}.commit").write_text("abc1234\n")
    table = folder / tag / "spec"
    table.mkdir(parents=True)
    (table / "table.md").write_text("| Row |\n|---|\n" + ROW.format(value=10, corner=corner, status=status) + "\n")
    return glitch_corners.crossings.collect(glitch_corners.run_of(corner), folder)


def values(area=3.0, skew=10.0):
    result = {f"area_{a}_to_{b}_pvs": area for a, b in glitch_corners.CHANGES}
    result.update(skew_ps=skew, skew_down_ps=skew, cell_move_0_to_1_mv=-6.0, glitch_area_pvs=area)
    return result


def test_figures_are_read_from_the_printed_line(tmp_path):
    found = glitch_corners.figures(logged(tmp_path, "slow_cold", values(area=4.5)))
    assert found["area_127_to_128_pvs"] == 4.5 and found["skew_ps"] == 10.0


def test_an_exit_on_a_missed_row_is_accepted(tmp_path):
    result = logged(tmp_path, "slow_cold", values(skew=60.0), code=1, status="missed on the schematic")
    assert glitch_corners.figures(result)["skew_ps"] == 60.0


def test_an_unmeasured_row_stops(tmp_path):
    result = logged(tmp_path, "fast_hot", values(), code=1, status="not measured: 1 of 1 runs gave no value")
    with pytest.raises(SystemExit, match="unmeasured"):
        glitch_corners.figures(result)


def test_a_run_that_printed_nothing_stops(tmp_path):
    with pytest.raises(SystemExit, match="no figures"):
        glitch_corners.figures(glitch_corners.crossings.collect(glitch_corners.run_of("slow_cold"), tmp_path))


def test_a_missing_figure_stops(tmp_path):
    broken = values()
    del broken["area_239_to_240_pvs"]
    with pytest.raises(SystemExit, match="area_239_to_240_pvs"):
        glitch_corners.figures(logged(tmp_path, "fast_hot", broken))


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
