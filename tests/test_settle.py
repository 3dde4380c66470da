import numpy as np
import pytest

from alodac_meas import settle
from alodac_meas.settle import settle_times
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

DVDD = 1.2
FULL = {"hi": 1.8, "lo": 0.36}
RANGE_FALLS = 1.55e-6
# code edges: rise and fall in the high range, then rise and fall in the low range
EDGES = [(0.5e-6, 1, "hi"), (1.0e-6, -1, "hi"), (3.6e-6, 1, "lo"), (4.1e-6, -1, "lo")]


def waveform(tau=None, delay=5e-9, stuck=False, swapped=False, low_size=1.0, edges=EDGES, range_falls=RANGE_FALLS):
    """First-order steps behind each code edge; tau maps (range, direction) to seconds."""
    tau = tau or {}
    time = np.arange(0, edges[-1][0] + 0.5e-6, 0.2e-9)
    code = np.zeros_like(time)
    range_pin = np.where(time < range_falls, DVDD, 0.0)
    output = np.zeros_like(time)
    level = 0.0
    for when, direction, tag in edges:
        code = np.where(time >= when, DVDD if direction > 0 else 0.0, code)
        size = FULL[tag] * (low_size if tag == "lo" else 1.0)
        target = size if direction > 0 else 0.0
        if swapped:
            target = size - target
        if stuck:
            target = level
        t = tau.get((tag, "rise" if direction > 0 else "fall"), 23e-9)
        after = time >= when + delay
        output = np.where(after, target + (level - target) * np.exp(-(time - when - delay) / t), output)
        level = target
    return time, code, range_pin, output


def expected(tau, delay=5e-9):
    return delay + tau * np.log(255 / 0.5)


def test_first_order_steps_give_known_times():
    results = settle_times(*waveform())
    for key in [("hi", "rise"), ("hi", "fall"), ("lo", "rise"), ("lo", "fall")]:
        assert results[key][0] == pytest.approx(expected(23e-9), abs=0.5e-9)
    assert results[("hi", "rise")][1] == pytest.approx(1.8, rel=1e-3)
    assert results[("lo", "fall")][1] == pytest.approx(0.36, rel=1e-3)


def test_twice_the_time_constant_is_seen():
    results = settle_times(*waveform(tau={("lo", "rise"): 46e-9}))
    assert results[("lo", "rise")][0] == pytest.approx(expected(46e-9), abs=0.5e-9)


@pytest.mark.parametrize("rise, fall", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_worse_edge_is_reported_in_either_order(tmp_path, capsys, rise, fall):
    time, code, range_pin, output = waveform(tau={("hi", "rise"): rise, ("hi", "fall"): fall})
    write_table(tmp_path / "settle.txt", ["time", "v(t0)", "v(range)", "v(loadp)"], [time, code, range_pin, output])
    settle.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["settle_hi_ns"]) == pytest.approx(expected(30e-9) * 1e9, abs=0.5)
    assert float(out["settle_rise_hi_ns"]) == pytest.approx(expected(rise) * 1e9, abs=0.5)
    assert float(out["settle_lo_ns"]) == pytest.approx(expected(23e-9) * 1e9, abs=0.5)


def test_rise_fall_gap_and_worst_step_are_printed(tmp_path, capsys):
    # the 1.0 mA rise slower than its fall, the 200 uA range on the load's own pole
    time, code, range_pin, output = waveform(tau={("hi", "rise"): 30e-9, ("hi", "fall"): 18.5e-9})
    write_table(tmp_path / "settle.txt", ["time", "v(t0)", "v(range)", "v(loadp)"], [time, code, range_pin, output])
    settle.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["settle_rise_fall_ns"]) == pytest.approx((expected(30e-9) - expected(18.5e-9)) * 1e9, abs=0.5)
    assert float(out["settle_worst_ns"]) == pytest.approx(expected(30e-9) * 1e9, abs=0.5)


def test_stuck_output_fails():
    with pytest.raises(MeasurementError, match="not a full-scale"):
        settle_times(*waveform(stuck=True))


def test_output_moving_against_the_code_fails():
    with pytest.raises(MeasurementError, match="not a full-scale"):
        settle_times(*waveform(swapped=True))


def test_half_size_step_fails():
    with pytest.raises(MeasurementError, match="not a full-scale"):
        settle_times(*waveform(low_size=0.5))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        settle.measure(str(tmp_path))


def test_step_inside_the_range_recovery_fails():
    early = [(0.5e-6, 1, "hi"), (1.0e-6, -1, "hi"), (2.6e-6, 1, "lo"), (3.1e-6, -1, "lo")]
    with pytest.raises(MeasurementError, match=r"step at 2599\.\d ns: RANGE edge at 1549\.\d ns"):
        settle_times(*waveform(edges=early))


def test_range_edge_during_a_step_fails():
    with pytest.raises(MeasurementError, match=r"step at 999\.\d ns: RANGE edge at 1199\.\d ns"):
        settle_times(*waveform(range_falls=1.2e-6))


def test_step_soon_after_the_supply_ramp_fails():
    time, code, range_pin, output = waveform()
    range_pin = np.where(time < 0.2e-6, 0.0, range_pin)
    with pytest.raises(MeasurementError, match=r"step at 499\.\d ns: RANGE edge at 199\.\d ns"):
        settle_times(time, code, range_pin, output)


def test_record_cut_short_fails(tmp_path):
    time, code, range_pin, output = waveform()
    keep = time < 2.5e-6
    write_table(tmp_path / "settle.txt", ["time", "v(t0)", "v(range)", "v(loadp)"],
                [time[keep], code[keep], range_pin[keep], output[keep]])
    with pytest.raises(MeasurementError, match="lo range"):
        settle.measure(str(tmp_path))
