import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402

TIME_REPORT = """\
\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 6998.60
\tSystem time (seconds): 54.70
\tElapsed (wall clock) time (h:mm:ss or m:ss): 21:30.00
"""


def run_folder(folder, start, seconds):
    """A run folder whose files were written from start to start + seconds."""
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))


@pytest.fixture
def table(tmp_path):
    signoff = tmp_path / "signoff"
    run_folder(signoff / "alodac" / "cells" / "alodac_array", 1000, 30)
    run_folder(signoff / "alodac" / "spec" / "function" / "tt", 1030, 480)
    for sample in range(1, 9):
        run_folder(signoff / "alodac" / "spec" / "linearity" / f"tt_sample_{sample}", 1030, 60)
    run_folder(signoff / "alodac" / "spec" / "glitch" / "tt", 1030, 600)
    # the flow writes in several folders of one run; a fault's build and its own run are one run
    run_folder(signoff / "alodac" / "spec" / "flow" / "tt" / "orfs" / "logs", 1030, 20)
    run_folder(signoff / "alodac" / "spec" / "flow" / "tt" / "orfs" / "results", 1060, 30)
    run_folder(signoff / "alodac" / "faults" / "stuck", 2000, 5)
    run_folder(signoff / "alodac" / "faults" / "stuck" / "run" / "spec" / "ratio" / "tt", 2010, 90)
    # files that the sign-off writes between runs are no run
    run_folder(signoff / "alodac" / "netlists" / "kit", 1000, 5)
    run_folder(signoff / "alodac_array" / "spec" / "ratio" / "fast_hot", 400, 90)
    (tmp_path / "ci.log").write_text("SIGNOFF PASS\n" + TIME_REPORT)
    out = tmp_path / "run_times.tsv"
    sys.argv = ["run_times.py", "write", str(signoff), str(tmp_path / "ci.log"),
                "--commit", "0123abc", "--date", "2026-12-26", "--out", str(out)]
    run_times.main()
    return out


def test_the_table_holds_every_group_and_the_whole_run(table):
    rows, source = run_times.read_table(table)
    assert source == "clean-clone CI run of commit 0123abc on 2026-12-26"
    assert rows[("*", "*", "-")] == ("-", 21.5, pytest.approx(117.56, abs=0.01))
    assert rows[("alodac", "linearity", "tt")] == ("8", 1.0, 8.0)
    assert rows[("alodac", "cells/alodac_array", "-")] == ("1", 0.5, 0.5)
    assert rows[("alodac", "flow", "tt")] == ("1", 1.0, 1.0)
    assert rows[("alodac", "faults/stuck", "-")] == ("1", 1.67, 1.67)
    assert not [key for key in rows if key[0] == "alodac" and (key[1].startswith("netlists") or key[1] == "ratio")]
    assert rows[("alodac", "*", "-")] == ("13", 18.33, 29.17)


def test_each_long_simulation_gets_its_line(table):
    assert run_times.say(["all"], table) == (
        "make: the function bench at tt, the whole circuit through the decoder, about 8.5 minutes on one core"
        " (clean-clone CI run of commit 0123abc on 2026-12-26)")
    # the extraction, then eight one-minute samples on eight cores
    assert "linearity at tt, 8 runs, about 1.5 minutes on 8 cores" in run_times.say(["sim", "linearity", "tt"], table)
    assert "about 22 minutes and 118 CPU-min on 8 cores" in run_times.say(["check"], table)
    assert "signoff run signoff/alodac_array.toml: 1 runs, about 1.5 minutes" in run_times.say(
        ["config", "signoff/alodac_array.toml"], table)


def test_a_corner_or_bench_that_was_not_run_says_so(table):
    assert "glitch at fast_hot: not timed, it ran at tt in the" in run_times.say(["sim", "glitch", "fast_hot"], table)
    assert "nobench at tt: not timed, it did not run in the" in run_times.say(["sim", "nobench", "tt"], table)


def test_a_missing_table_stops(tmp_path):
    with pytest.raises(SystemExit, match="no table of run times"):
        run_times.say(["check"], tmp_path / "none.tsv")


def test_a_table_that_cannot_be_read_stops(table):
    table.write_text(table.read_text().replace("\t8\t", "\t8\t\t"))
    with pytest.raises(SystemExit, match="cannot read"):
        run_times.say(["check"], table)


def test_a_log_without_the_time_report_stops(tmp_path):
    (tmp_path / "ci.log").write_text("SIGNOFF PASS\n")
    with pytest.raises(SystemExit, match="no /usr/bin/time -v report"):
        run_times.time_log(tmp_path / "ci.log")


def test_an_unknown_line_stops():
    with pytest.raises(SystemExit, match="cannot say"):
        run_times.say(["crossings"])


def test_the_committed_table_names_its_run_and_times_the_main_job():
    rows, source = run_times.read_table()
    assert source.startswith("clean-clone CI run of commit ")
    assert ("*", "*", "-") in rows and ("alodac", "function", "tt") in rows
    assert "about" in run_times.say(["all"]) and "about" in run_times.say(["check"])
