import numpy as np
import pytest

from alodac_meas import range_change
from alodac_meas.range_change import recovery_times
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

DVDD = 1.2
LEVEL = {"hi": 1.8, "lo": 0.36}
FALL_AT = 3e-6
RISE_AT = 6e-6


def waveform(tau_lo=0.2e-6, tau_hi=0.3e-6, stuck=False, swapped=False, code_at=1.5e-6):
    """Code 255 held, RANGE falls then rises, first-order recovery after each edge."""
    time = np.arange(0, 9e-6, 2e-9)
    code = np.where(time >= code_at, DVDD, 0.0)
    range_pin = np.where((time >= FALL_AT) & (time < RISE_AT), 0.0, DVDD)
    range_pin = np.where(time < 0.5e-6, 0.0, range_pin)
    first, second = ("hi", "lo") if swapped else ("lo", "hi")
    output = np.where(time >= code_at, LEVEL["hi"], 0.0)
    if not stuck:
        after = (time >= FALL_AT) & (time < RISE_AT)
        output = np.where(after, LEVEL[first] + (LEVEL["hi"] - LEVEL[first]) * np.exp(-(time - FALL_AT) / tau_lo), output)
        start = LEVEL[first] + (LEVEL["hi"] - LEVEL[first]) * np.exp(-(RISE_AT - FALL_AT) / tau_lo)
        after = time >= RISE_AT
        output = np.where(after, LEVEL[second] + (start - LEVEL[second]) * np.exp(-(time - RISE_AT) / tau_hi), output)
    return time, code, range_pin, output


def expected(tau, start, final):
    return tau * np.log(abs(start - final) / (0.5 * final / 255))


def test_known_recovery():
    results, levels = recovery_times(*waveform())
    assert results["lo"] == pytest.approx(expected(0.2e-6, 1.8, 0.36), rel=0.02)
    assert results["hi"] == pytest.approx(expected(0.3e-6, 0.36, 1.8), rel=0.02)
    assert levels["hi"] / levels["lo"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("tau_lo, tau_hi", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_directions_kept_apart(tau_lo, tau_hi):
    results, _ = recovery_times(*waveform(tau_lo, tau_hi))
    assert results["lo"] == pytest.approx(expected(tau_lo, 1.8, 0.36), rel=0.02)
    assert results["hi"] == pytest.approx(expected(tau_hi, 0.36, 1.8), rel=0.02)


def test_supply_ramp_edge_not_judged():
    # RANGE rises with the supply at 0.5 us, before the code, and must not count as a range change
    results, _ = recovery_times(*waveform())
    assert set(results) == {"hi", "lo"}


def test_stuck_range_fails():
    with pytest.raises(MeasurementError, match="no range change"):
        recovery_times(*waveform(stuck=True))


def test_swapped_levels_fail():
    with pytest.raises(MeasurementError):
        recovery_times(*waveform(swapped=True))


def test_unsettled_output_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        recovery_times(*waveform(tau_lo=1.5e-6))


def test_code_never_set_fails():
    with pytest.raises(MeasurementError, match="never rose"):
        recovery_times(*waveform(code_at=20e-6))


def test_measure_prints_figures(tmp_path, capsys):
    time, code, range_pin, output = waveform()
    write_table(tmp_path / "range_change.txt", ["time", "v(t0)", "v(range)", "v(loadp)"], [time, code, range_pin, output])
    range_change.measure(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["recovery_to_lo_us"]) == pytest.approx(expected(0.2e-6, 1.8, 0.36) * 1e6, rel=0.02)
    assert float(printed["recovery_to_hi_us"]) == pytest.approx(expected(0.3e-6, 0.36, 1.8) * 1e6, rel=0.02)
    assert float(printed["level_lo_v"]) == pytest.approx(0.36, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        range_change.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "range_change.txt").write_text(" time v(t0) v(range) v(loadp)\n 0 0 0 x\n" * 2)
    with pytest.raises(MeasurementError):
        range_change.measure(str(tmp_path))
