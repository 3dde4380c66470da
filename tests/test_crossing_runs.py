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
