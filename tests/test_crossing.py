import numpy as np
import pytest

from alodac_meas import crossing
from alodac_meas.crossing import COLUMNS, judge
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

DVDD = 1.08
AVDD = 3.6
FULL = {"hi": 1.0e-3, "lo": 0.2e-3}

# the bench's schedule: T7 and B0 rise and fall together in each range, RANGE falls and rises
T7_EDGES = [(2.8e-6, 1), (3.07e-6, -1), (5.36e-6, 1), (5.63e-6, -1)]
B0_EDGES = list(T7_EDGES)
RANGE_EDGES = [(1.0e-6, 1), (3.34e-6, -1), (5.9e-6, 1)]


def logic(time, edges, ramp=False):
    signal = np.zeros_like(time)
    for when, direction in edges:
        signal = np.where(time >= when, DVDD if direction > 0 else 0.0, signal)
    if ramp:
        signal = np.where(time < 1e-6, DVDD * time / 1e-6, signal)
    return signal


def settle(time, target, tau):
    """First-order response of a piecewise-constant target."""
    output = np.empty_like(target)
    output[0] = target[0]
    step = time[1] - time[0]
    for i in range(1, time.size):
        output[i] = target[i] + (output[i - 1] - target[i]) * np.exp(-step / tau[i])
    return output


def record(t7_weight=16, b0_weight=1, range_tau=200e-9, low_full=FULL["lo"], swapped=False,
           stuck_latch=None, vcasr_stuck=False, end=7.92e-6, b0_edges=None, cell_move=0.004, drift=0.0):
    time = np.arange(0, end, 2e-9)
    t7 = logic(time, T7_EDGES)
    b0 = logic(time, b0_edges or B0_EDGES)
    range_pin = logic(time, RANGE_EDGES, ramp=True)
    high = range_pin > DVDD / 2

    code = crossing.HELD_CODE + t7_weight * (t7 > 0) + b0_weight * (b0 > 0)
    if swapped:
        code = 255 - code
    lsb = np.where(high, FULL["hi"], low_full) / 255
    target = code * lsb

    # range edges settle slowly, data edges with the load's 23 ns
    since_range = np.full_like(time, 1.0)
    for when, _ in RANGE_EDGES[1:]:
        since_range = np.where(time >= when, time - when, since_range)
    tau = np.where(since_range < 2.05e-6, range_tau, 23e-9)
    iout = settle(time, target, tau)

    columns = {"time": time, "v(t7)": t7, "v(b0)": b0, "v(range)": range_pin, "v(avdd)": np.full_like(time, AVDD),
               "iout": iout, "v(xdut.vcasr0)": np.full_like(time, 2.6),
               "v(xdut.vcasr)": np.where(high | vcasr_stuck, 2.6, AVDD)}
    # each toggled cell's node: cell_move higher on IOUTP than on IOUTN, on a drifting level
    for node, pin in crossing.CELL_NODES.items():
        columns[node] = 2.5 + drift * time / 1e-6 + cell_move * (columns[pin] > DVDD / 2)
    for name, (falls, rises) in crossing.LATCHES.items():
        on = columns[name] > DVDD / 2
        columns[falls] = np.where(on, 0.0, AVDD)
        columns[rises] = np.where(on, AVDD, 0.0)
    if stuck_latch:
        name, after = stuck_latch
        falls, rises = crossing.LATCHES[name]
        hold = time >= after
        columns[falls] = np.where(hold, columns[falls][np.searchsorted(time, after)], columns[falls])
        columns[rises] = np.where(hold, columns[rises][np.searchsorted(time, after)], columns[rises])
    return columns


def written(tmp_path, columns):
    write_table(tmp_path / "crossing.txt", COLUMNS, [columns[name] for name in COLUMNS])
    return str(tmp_path)


def test_clean_record_gives_known_figures():
    result = judge(record())
    assert result["flip_misses"] == 0
    assert result["edges"] == 6
    assert result["held_hi_ua"] == pytest.approx(112 * 1e3 / 255, rel=1e-3)
    assert result["held_lo_ua"] == pytest.approx(112 * 200 / 255, rel=1e-3)
    assert result["fs_ratio"] == pytest.approx(5.0, rel=1e-3)
    assert result["worst_error_lsb"] < 0.05


def test_binary_cell_of_twice_its_weight_is_caught():
    # code 129 in each range reads one LSB high
    result = judge(record(b0_weight=2))
    assert result["level_misses"] == 2
    assert result["flip_misses"] == 2
    assert result["worst_error_lsb"] == pytest.approx(1.0, abs=0.05)


def test_unary_cell_of_half_its_weight_is_caught():
    result = judge(record(t7_weight=8))
    assert result["level_misses"] == 2
    assert result["worst_error_lsb"] == pytest.approx(8.0, abs=0.1)


def test_cell_move_is_read_between_the_outputs():
    assert judge(record(cell_move=0.004))["cell_move_mv"] == pytest.approx(4.0, abs=0.01)
    assert judge(record(cell_move=-0.012))["cell_move_mv"] == pytest.approx(-12.0, abs=0.01)


def test_cell_move_cancels_a_steady_drift():
    # 20 mV/us of drift moves the node 5.4 mV between two edges 270 ns apart
    assert judge(record(cell_move=0.004, drift=0.02))["cell_move_mv"] == pytest.approx(4.0, abs=0.05)


def test_inputs_a_little_apart_are_two_states():
    # B0 40 ns behind T7: its own edges are judged too late for the 250 ns that T7's states need
    later = [(when + 40e-9, direction) for when, direction in B0_EDGES]
    with pytest.raises(MeasurementError, match="before it is judged"):
        judge(record(b0_edges=later))


def test_output_moving_against_the_code_is_caught():
    assert judge(record(swapped=True))["level_misses"] > 0


def test_latch_stuck_after_an_edge_is_caught():
    # B0's latch holds after its first fall, so the state with B0 high in the low range misses
    result = judge(record(stuck_latch=("v(b0)", 3.2e-6)))
    assert result["level_misses"] == 0
    assert result["latch_misses"] == 2
    assert result["flip_misses"] == 1


def test_range_latch_stuck_is_caught():
    result = judge(record(stuck_latch=("v(range)", 5.0e-6)))
    assert result["latch_misses"] == 2
    assert result["flip_misses"] == 1


def test_vcasr_left_on_its_bias_is_caught():
    assert judge(record(vcasr_stuck=True))["vcasr_misses"] == 1


def test_slow_range_recovery_is_caught():
    # 600 ns leaves about 3 LSB after the rise and 16 LSB after the fall, 2 us on
    result = judge(record(range_tau=600e-9))
    assert result["level_misses"] == 2
    assert result["range_to_hi_error_lsb"] > 0.5
    assert result["range_to_lo_error_lsb"] > 0.5


def test_range_that_never_changes_is_caught():
    result = judge(record(low_full=FULL["hi"]))
    assert result["nominal_misses"] == 1
    assert result["ratio_misses"] == 1


@pytest.mark.parametrize("t7_weight, b0_weight", [(15, 1), (17, 1)])
def test_worst_error_in_either_order(t7_weight, b0_weight):
    result = judge(record(t7_weight=t7_weight, b0_weight=b0_weight))
    assert result["worst_error_lsb"] == pytest.approx(1.0, abs=0.05)


def test_figures_are_printed(tmp_path, capsys):
    crossing.measure(written(tmp_path, record(b0_weight=2)))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(out["flip_misses"]) == 2
    assert float(out["fs_ratio"]) == pytest.approx(5.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        crossing.measure(str(tmp_path))


def test_missing_latch_column_fails(tmp_path):
    columns = record()
    names = [name for name in COLUMNS if name != "v(xdut.xdrv15.shn)"]
    write_table(tmp_path / "crossing.txt", names, [columns[name] for name in names])
    with pytest.raises(MeasurementError, match="no column"):
        crossing.measure(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    folder = written(tmp_path, record())
    path = tmp_path / "crossing.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        crossing.measure(folder)


def test_record_cut_short_fails():
    with pytest.raises(MeasurementError, match="before it is judged"):
        judge(record(end=7.85e-6))


def test_record_without_range_edges_fails():
    columns = record()
    columns["v(range)"] = np.where(columns["time"] < 1e-6, columns["v(range)"], DVDD)
    with pytest.raises(MeasurementError, match="RANGE never changed"):
        judge(columns)
