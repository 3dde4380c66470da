import numpy as np
import pytest

from alodac_meas import glitch
from alodac_meas.glitch import LOAD_TAU_S, LSBS, MSB, transitions
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

STEP = 0.05e-9
LSB_V = 3.92e-6 * 1800
EDGES = [500e-9, 1000e-9, 1500e-9, 2000e-9]     # 127->128, 128->127, 127->128, 128->127
DELAY = 2e-9


def gate_pair(time, switch_times, msb):
    """Gate ramps of one switch pair that cross at the given times (10 V/ns, both gates moving)."""
    positive = np.full_like(time, 3.3 if msb else 0.0)
    negative = np.full_like(time, 0.0 if msb else 3.3)
    for index, when in enumerate(switch_times):
        # the MSB's OUTP gate falls on the way up, the LSBs' rises
        falling = (index % 2 == 0) == msb
        ramp = np.clip((time - when) / 0.33e-9 + 0.5, 0, 1) * 3.3
        positive = np.where(time > when - 1e-9, 3.3 - ramp if falling else ramp, positive)
        negative = np.where(time > when - 1e-9, ramp if falling else 3.3 - ramp, negative)
    return positive, negative


def record(skews=(30e-12, 0, 60e-12, 0), bump_pvs=(0, 0, 0, 0)):
    time = np.arange(0, 2.5e-6, STEP)
    clock = np.where((time % 500e-9 < 250e-9) & (time >= 500e-9), 1.2, 0.0)
    gates = {}
    for name in [MSB] + LSBS:
        extra = [skew if name == LSBS[-1] else 0.0 for skew in skews]
        gates[name] = gate_pair(time, [edge + DELAY + late for edge, late in zip(EDGES, extra)], name == MSB)
    output = np.full_like(time, 127 * LSB_V)
    for number, edge in enumerate(EDGES):
        centre = edge + DELAY + skews[number] / 5   # mean of five crossings, one of them late
        target = 128 * LSB_V if number % 2 == 0 else 127 * LSB_V
        start = output[np.searchsorted(time, centre)]
        after = time > centre
        output = np.where(after, target + (start - target) * np.exp(-(time - centre) / LOAD_TAU_S), output)
        width = 2e-9
        output = output + bump_pvs[number] * 1e-12 / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - centre - 5e-9) / width) ** 2)
    return time, clock, output, gates


def test_clean_steps_have_no_area_and_known_skew():
    results = transitions(*record())
    assert [round(a * 1e12, 3) for a, _ in results["up"]] == [0.0, 0.0]
    assert results["up"][0][1] == pytest.approx(30e-12, abs=2e-12)
    assert results["up"][1][1] == pytest.approx(60e-12, abs=2e-12)


def test_bump_gives_its_area():
    results = transitions(*record(bump_pvs=(10, 0, 20, 0)))
    assert results["up"][0][0] * 1e12 == pytest.approx(10, rel=0.03)
    assert results["up"][1][0] * 1e12 == pytest.approx(20, rel=0.03)


@pytest.mark.parametrize("first, second", [(10, 4), (4, 10)])
def test_worst_transition_in_either_order(tmp_path, capsys, first, second):
    time, clock, output, gates = record(skews=(20e-12, 0, 50e-12, 0) if first > second else (50e-12, 0, 20e-12, 0),
                                        bump_pvs=(first, 0, second, 0))
    columns = {"time": time, "v(clk)": clock, "v(loadp)": output}
    for name, (positive, negative) in gates.items():
        columns[f"gp{name}"] = positive
        columns[f"gn{name}"] = negative
    write_table(tmp_path / "glitch.txt", list(columns), list(columns.values()))
    glitch.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["glitch_area_pvs"]) == pytest.approx(10, rel=0.03)
    assert float(out["skew_ps"]) == pytest.approx(50, abs=2)


def test_stuck_lsb_switch_fails():
    time, clock, output, gates = record()
    gates[LSBS[0]] = (np.full_like(time, 3.3), np.zeros_like(time))
    with pytest.raises(MeasurementError, match="did not change over"):
        transitions(time, clock, output, gates)


def test_lsb_moving_with_the_msb_fails():
    time, clock, output, gates = record()
    gates[LSBS[1]] = gates[MSB]
    with pytest.raises(MeasurementError, match="moved with the MSB"):
        transitions(time, clock, output, gates)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        glitch.measure(str(tmp_path))
