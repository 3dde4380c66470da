import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

SLOW_COLD = {"vdd": 3.0, "temp": -40, "params": {"dvdd": 1.08}}
FAST_HOT = {"vdd": 3.6, "temp": 125, "params": {"dvdd": 1.32}}


def test_crossing_bench_gets_the_crossed_supply():
    # the crossing bench turns vdd into 6.6 V - vdd, so 3.6 V at slow_cold is its own setting
    assert crossings.settings("crossing", SLOW_COLD, 3.6, None, 1.08) == {}
    assert crossings.settings("ratio", SLOW_COLD, 3.6, None, 1.08) == {"vdd": 3.6}
    assert crossings.settings("crossing", FAST_HOT, 3.0, None, 1.08) == {"dvdd": 1.08}
    assert crossings.settings("compliance", FAST_HOT, 3.0, None, 1.32) == {"vdd": 3.0}


def test_temperature_crossings_keep_the_corner_supply():
    assert crossings.settings("ratio", SLOW_COLD, None, 125, 1.32) == {"temp": 125, "dvdd": 1.32}
    assert crossings.settings("crossing", FAST_HOT, None, -40, 1.32) == {"temp": -40}


def test_every_crossing_meets_both_logic_supplies_on_every_bench():
    runs = crossings.runs()
    assert len(runs) == len(crossings.CROSSINGS) * 2 * len(crossings.BENCHES)
    assert len({run["tag"] for run in runs}) == len(runs)
    seen = {(run["crossing"], run["bench"], run["dvdd"]): run["avdd"] for run in runs}
    assert seen[("slow, cold, AVDD 3.6 V", "crossing", 1.32)] == 3.6
    assert seen[("fast, hot, AVDD 3.0 V", "ratio", 1.08)] == 3.0
    assert seen[("slow, hot", "crossing", 1.08)] == 3.6
    assert seen[("slow, hot", "compliance", 1.08)] == 3.0


def test_missing_runs_are_listed_as_failures(tmp_path):
    results = [crossings.collect(run, tmp_path) for run in crossings.runs()[:2]]
    text, failed = crossings.note(results, "0000000")
    assert failed
    assert "the run printed no figures or rows (exit None)" in text


def logged_run(log, table_row, figures):
    """One run of the first crossing as the script logs it: the sign-off's table and the log."""
    run = crossings.runs()[0]
    folder = log / run["tag"] / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        + table_row + "\n")
    (log / f"{run['tag']}.log").write_text("signoff sim ...\n" + f"{run['bench']} {run['corner']}: {figures}\n")
    return run


def test_rows_not_measured_are_listed_as_failures(tmp_path):
    run = logged_run(tmp_path, "| full scale | at least 980 |  | uA |  |  |  | not measured |",
                     "ngspice: Timestep too small")
    (tmp_path / f"{run['tag']}.exit").write_text("1\n")
    text, failed = crossings.note([crossings.collect(run, tmp_path)], "0000000")
    assert failed
    assert f"not measured in {run['tag']}, whose run stopped before its end" in text


def test_stretch_misses_are_named_as_such(tmp_path):
    run = logged_run(tmp_path, "| stretch goal: area | at most 5 | 23 | pVs | tt | 23 | 23 | "
                     "missed on the schematic (stretch) |", "area=23")
    text, _ = crossings.note([crossings.collect(run, tmp_path)], "0000000")
    assert "A stretch goal, which gates nothing." in text
