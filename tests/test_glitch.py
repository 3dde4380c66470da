from pathlib import Path

import numpy as np
import pytest

from alodac_meas import glitch
from alodac_meas.glitch import CODES, DRIVERS, LOAD_TAU_S, moving, transitions
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

CASES = Path(__file__).parent / "cases"
STEP = 0.1e-9
PERIOD = 300e-9
FIRST_EDGE = 400e-9
LSB_V = 3.92e-6 * 1800
DELAY = 2e-9
SWING = 3.3


def record(late=None, bumps=None, period=PERIOD):
    """Clock, output and probed gates of the bench's code sequence.

    late maps (code before, code after) to the lateness of B3's switch; bumps maps it to a
    glitch area in pVs added 5 ns after the mean crossing.
    """
    late = late or {}
    bumps = bumps or {}
    time = np.arange(0, FIRST_EDGE + len(CODES) * period, STEP)
    clock = np.where((time >= FIRST_EDGE) & ((time - FIRST_EDGE) % period < period / 2), 1.2, 0.0)
    positive = {name: np.full_like(time, SWING) for name in DRIVERS}
    negative = {name: np.zeros_like(time) for name in DRIVERS}
    output = np.zeros_like(time)
    previous = 0
    for index, code in enumerate(CODES):
        edge = FIRST_EDGE + index * period
        change = (previous, code)
        switches = moving(*change)
        crossing = []
        for name, direction in switches.items():
            when = edge + DELAY + (late.get(change, 0.0) if name == "18" else 0.0)
            crossing.append(when)
            ramp = np.clip((time - when) / 0.33e-9 + 0.5, 0, 1) * SWING
            rising = time > when - 1e-9
            # the OUTP gate falls when the switch turns on to IOUTP
            positive[name] = np.where(rising, SWING - ramp if direction > 0 else ramp, positive[name])
            negative[name] = np.where(rising, ramp if direction > 0 else SWING - ramp, negative[name])
        centre = float(np.mean(crossing)) if crossing else edge + DELAY
        start = output[np.searchsorted(time, centre)]
        target = code * LSB_V
        after = time > centre
        output = np.where(after, target + (start - target) * np.exp(-(time - centre) / LOAD_TAU_S), output)
        width = 2e-9
        output = output + bumps.get(change, 0.0) * 1e-12 / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - centre - 5e-9) / width) ** 2)
        previous = code
    gates = {name: (positive[name], negative[name]) for name in DRIVERS}
    return time, clock, output, gates


def write_record(folder, time, clock, output, gates, cell=None):
    if cell is None:
        cell = np.full_like(time, 2.0)
    columns = {"time": time, "v(clk)": clock, "v(loadp)": output, "cell15": cell}
    for name, (positive, _) in gates.items():
        columns[f"gp{name}"] = positive
    for name, (_, negative) in gates.items():
        columns[f"gn{name}"] = negative
    write_table(folder / "glitch.txt", list(columns), list(columns.values()))


def figures(folder, capsys):
    glitch.measure(str(folder))
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_moving_switches_of_each_change():
    assert moving(0, 1) == {"15": 1}
    assert moving(16, 15) == {"0": -1, "15": 1, "16": 1, "17": 1, "18": 1}
    assert moving(127, 128) == {"7": 1, "15": -1, "16": -1, "17": -1, "18": -1}
    assert moving(239, 240) == {"14": 1, "15": -1, "16": -1, "17": -1, "18": -1}
    assert moving(255, 254) == {"15": -1}


def test_clean_steps_have_no_area_and_known_skew():
    results = transitions(*record(late={(127, 128): 30e-12, (128, 127): 60e-12}))
    assert len(results) == 10
    assert max(area for area, _ in results.values()) * 1e12 < 0.05
    assert results[(127, 128)][1] == pytest.approx(30e-12, abs=2e-12)
    assert results[(128, 127)][1] == pytest.approx(60e-12, abs=2e-12)
    assert results[(0, 1)][1] == 0.0


def test_bump_gives_its_area():
    results = transitions(*record(bumps={(0, 1): 10, (240, 239): 20}))
    assert results[(0, 1)][0] * 1e12 == pytest.approx(10, rel=0.03)
    assert results[(240, 239)][0] * 1e12 == pytest.approx(20, rel=0.03)
    assert results[(1, 0)][0] * 1e12 < 0.05


@pytest.mark.parametrize("first, last", [(12, 5), (5, 12)])
def test_worst_transition_in_either_order(tmp_path, capsys, first, last):
    write_record(tmp_path, *record(late={(127, 128): 40e-12}, bumps={(0, 1): first, (127, 128): 3, (255, 254): last}))
    out = figures(tmp_path, capsys)
    assert out["worst_area_pvs"] == pytest.approx(12, rel=0.03)
    assert out["glitch_area_pvs"] == pytest.approx(3, rel=0.05)
    assert out["area_0_to_1_pvs"] == pytest.approx(first, rel=0.03)
    assert out["area_255_to_254_pvs"] == pytest.approx(last, rel=0.03)
    assert out["skew_ps"] == pytest.approx(40, abs=2)


@pytest.mark.parametrize("move", [-0.03, 0.012])
def test_cell_node_move_at_0_to_1(tmp_path, capsys, move):
    time, clock, output, gates = record()
    edge = FIRST_EDGE + CODES.index(1) * PERIOD
    cell = 2.0 + np.where(time > edge + DELAY, move * (1 - np.exp(-(time - edge - DELAY) / 5e-9)), 0.0)
    cell = cell + np.where(time > edge + PERIOD + DELAY, -move, 0.0)
    write_record(tmp_path, time, clock, output, gates, cell)
    assert figures(tmp_path, capsys)["cell_move_0_to_1_mv"] == pytest.approx(move * 1e3, rel=0.01)


def test_stuck_binary_switch_fails():
    time, clock, output, gates = record()
    gates["16"] = (np.full_like(time, SWING), np.zeros_like(time))
    with pytest.raises(MeasurementError, match="switches moved"):
        transitions(time, clock, output, gates)


def test_switch_turning_the_wrong_way_fails():
    time, clock, output, gates = record()
    gates["7"] = (gates["7"][1], gates["7"][0])
    with pytest.raises(MeasurementError, match="switches moved"):
        transitions(time, clock, output, gates)


def test_clock_edges_closer_than_the_window_fail():
    with pytest.raises(MeasurementError, match="within the 250 ns window"):
        transitions(*record(period=200e-9))


def test_short_record_fails():
    time, clock, output, gates = record()
    keep = time < FIRST_EDGE + 10 * PERIOD
    cut = {name: (positive[keep], negative[keep]) for name, (positive, negative) in gates.items()}
    with pytest.raises(MeasurementError, match="rising clock edges"):
        transitions(time[keep], clock[keep], output[keep], cut)


def test_missing_gate_column_fails(tmp_path):
    (tmp_path / "glitch.txt").write_text((CASES / "glitch_no_gate.txt").read_text())
    with pytest.raises(MeasurementError, match="no column gn18"):
        glitch.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "glitch.txt").write_text((CASES / "glitch_garbled.txt").read_text())
    with pytest.raises(MeasurementError, match="not a number"):
        glitch.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        glitch.measure(str(tmp_path))
