import numpy as np
import pytest

from alodac_meas import function
from alodac_meas.sequence import CLOCK_PERIOD_S, CODE_LO, RANGE_WAIT_S, function_sequence, schedule
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

DVDD = 1.2
LOAD = 1800.0
STEP = 1e-9
TAU = 23e-9


def run(code_map=None, tau_to_lo=200e-9, tau_to_hi=150e-9, fs_lo=200e-6, periods=None, range_stuck=False):
    """A record of the function bench: clock, data, RANGE and a first-order output."""
    periods = periods or function_sequence()
    code_map = code_map or (lambda level, code: code)
    edges, range_edges, end = schedule(periods)
    time = np.arange(0, end + 5e-9, STEP)
    clock = np.zeros_like(time)
    for when in edges:
        clock = np.where((time >= when) & (time < when + CLOCK_PERIOD_S / 2), DVDD, clock)
    bits = [np.zeros_like(time) for _ in range(8)]
    # RANGE starts with the supply ramp over the first microsecond, as in the bench
    range_pin = (DVDD if periods[0][0] else 0.0) * np.clip(time / 1e-6, 0.0, 1.0)
    lsb = np.full_like(time, 1e-3 / 255 if periods[0][0] else fs_lo / 255)
    tau = np.full_like(time, TAU)
    for when, level in range_edges:
        range_pin = np.where(time >= when, DVDD * level, range_pin)
        window = (time >= when) & (time < when + RANGE_WAIT_S)
        tau = np.where(window, tau_to_hi if level else tau_to_lo, tau)
        if not range_stuck:
            lsb = np.where(time >= when, 1e-3 / 255 if level else fs_lo / 255, lsb)
    codes = np.zeros_like(time)
    for when, (level, code) in zip(edges, periods):
        for bit in range(8):
            bits[bit] = np.where(time >= when - CLOCK_PERIOD_S / 2, DVDD * ((code >> bit) & 1), bits[bit])
        codes = np.where(time >= when + 5e-9, code_map(level, code), codes)
    target = codes * lsb * LOAD
    output = np.zeros_like(time)
    for n in range(1, time.size):
        output[n] = output[n - 1] + (target[n - 1] - output[n - 1]) * (1 - np.exp(-STEP / tau[n - 1]))
    return time, clock, bits, range_pin, output


def judge(record, **kwargs):
    time, clock, bits, range_pin, output = record
    return function.judge(time, clock, bits, range_pin, output, expected=function_sequence(), **kwargs)


def recovery(tau, lsb):
    return tau * np.log(abs(1.8 - 0.36) / (0.5 * lsb))


@pytest.fixture(scope="module")
def clean():
    return run()


def test_clean_run_meets_every_code(clean):
    result = judge(clean)
    assert result["code_errors"] == 0
    assert result["fs_hi_ua"] == pytest.approx(1000, rel=1e-4)
    assert result["fs_lo_ua"] == pytest.approx(200, rel=1e-4)
    assert result["recovery_to_lo_us"] == pytest.approx(recovery(200e-9, 0.36 / 255) * 1e6, rel=0.02)
    assert result["recovery_to_hi_us"] == pytest.approx(recovery(150e-9, 1.8 / 255) * 1e6, rel=0.02)


def test_recoveries_keep_their_direction_when_swapped():
    result = judge(run(tau_to_lo=150e-9, tau_to_hi=200e-9))
    assert result["recovery_to_lo_us"] == pytest.approx(recovery(150e-9, 0.36 / 255) * 1e6, rel=0.02)
    assert result["recovery_to_hi_us"] == pytest.approx(recovery(200e-9, 1.8 / 255) * 1e6, rel=0.02)


def test_one_code_a_step_off_is_counted():
    result = judge(run(code_map=lambda level, code: code + 1 if (level, code) == (0, CODE_LO) else code))
    assert result["code_errors"] == 1
    assert result["worst_code_lsb"] == pytest.approx(1.0, abs=0.01)


def cells(code):
    """Weights of the cells that a code turns on: 15 unary cells, then B0 to B3."""
    unary = [16 if code >> 4 > k else 0 for k in range(15)]
    return unary + [(code >> bit & 1) << bit for bit in range(4)]


@pytest.mark.parametrize("cell", range(19))
@pytest.mark.parametrize("stuck", [0, 1])
def test_any_one_cell_stuck_is_counted(cell, stuck):
    weight = 16 if cell < 15 else 1 << (cell - 15)

    def code_map(level, code):
        return code - cells(code)[cell] + stuck * weight

    assert judge(run(code_map=code_map))["code_errors"] >= 1


@pytest.mark.parametrize("first, second", [(i, j) for i in range(4) for j in range(i + 1, 4)])
def test_any_two_binary_cells_swapped_are_counted(first, second):
    def code_map(level, code):
        on = [code >> bit & 1 for bit in range(4)]
        on[first], on[second] = on[second], on[first]
        return (code & ~15) + sum(state << bit for bit, state in enumerate(on))

    assert judge(run(code_map=code_map))["code_errors"] >= 1


def test_range_that_never_changes_is_counted():
    result = judge(run(range_stuck=True))
    assert result["code_errors"] >= len([1 for level, _ in function_sequence() if level == 0]) - 9
    assert result["fs_lo_ua"] == pytest.approx(1000, rel=1e-3)


def test_recovery_longer_than_the_wait_is_counted():
    result = judge(run(tau_to_lo=600e-9))
    assert result["code_errors"] >= 1
    assert result["recovery_to_lo_us"] > RANGE_WAIT_S * 1e6


def test_record_cut_short_fails(clean):
    time, clock, bits, range_pin, output = clean
    keep = time < 9e-6
    with pytest.raises(MeasurementError):
        judge((time[keep], clock[keep], [bit[keep] for bit in bits], range_pin[keep], output[keep]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        function.measure(str(tmp_path))


def test_measure_reads_the_bench_file(tmp_path, capsys, clean):
    time, clock, bits, range_pin, output = clean
    write_table(tmp_path / "function.txt", ["time", "v(clk)", "v(range)", "v(loadp)"] + function.BITS,
                [time, clock, range_pin, output] + bits)
    function.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["code_errors"]) == 0
    assert float(out["fs_lo_ua"]) == pytest.approx(200, rel=1e-4)
