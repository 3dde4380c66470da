import numpy as np
import pytest

from alodac_meas import linearity
from alodac_meas.linearity import endpoint_linearity, worst
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

LSB = 3.92e-6
CODES = np.arange(256)


def test_ideal_ramp_is_linear():
    inl, dnl, lsb = endpoint_linearity(5e-9 + LSB * CODES)
    assert lsb == pytest.approx(LSB)
    assert worst(inl) < 1e-9 and worst(dnl) < 1e-9


def test_bow_gives_known_inl():
    # a bow that leaves both endpoints in place, 0.8 LSB at mid-scale
    bow = 0.8 * CODES * (255 - CODES) / (127.5 * 127.5)
    inl, dnl, _ = endpoint_linearity(LSB * (CODES + bow))
    assert worst(inl) == pytest.approx(0.8 * 127 * 128 / 127.5 ** 2, rel=1e-9)
    assert worst(dnl) == pytest.approx(0.8 * 254 / 127.5 ** 2, rel=1e-6)


def test_major_carry_step_gives_known_dnl():
    steps = np.ones(255)
    steps[127] = 1.5       # code 127 to 128
    steps[128] = 0.5
    current = LSB * np.concatenate([[0.0], np.cumsum(steps)])
    inl, dnl, _ = endpoint_linearity(current)
    assert dnl[127] == pytest.approx(0.5) and dnl[128] == pytest.approx(-0.5)
    assert inl[128] == pytest.approx(0.5)
    assert worst(dnl) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3), (0.7, -0.3), (-0.3, 0.7)])
def test_worst_takes_the_larger_magnitude_in_either_order(first, second):
    assert worst(np.array([first, second])) == pytest.approx(0.7)


def test_falling_output_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        endpoint_linearity(LSB * (255 - CODES))


def test_wrong_number_of_codes_fails():
    with pytest.raises(MeasurementError, match="codes"):
        endpoint_linearity(LSB * np.arange(255))


def write_run(folder, hi, lo, codes=CODES):
    for tag, current in (("hi", hi), ("lo", lo)):
        write_table(folder / f"linearity_{tag}.txt", ["v-sweep", "ip", "in"],
                    [codes.astype(float), current, current[::-1]])


def test_measure_prints_both_ranges(tmp_path, capsys):
    bow = 0.4 * CODES * (255 - CODES) / (127.5 * 127.5)
    write_run(tmp_path, LSB * (CODES + bow), LSB / 5 * (CODES - bow))
    linearity.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["inl_hi_lsb"]) == pytest.approx(0.4 * 127 * 128 / 127.5 ** 2, rel=1e-4)
    assert float(out["inl_lo_lsb"]) == pytest.approx(0.4 * 127 * 128 / 127.5 ** 2, rel=1e-4)
    assert float(out["lsb_hi_ua"]) == pytest.approx(3.92, rel=1e-4)
    assert float(out["lsb_lo_ua"]) == pytest.approx(0.784, rel=1e-4)


def test_reversed_sweep_fails(tmp_path):
    write_run(tmp_path, LSB * CODES, LSB * CODES, codes=CODES[::-1])
    with pytest.raises(MeasurementError, match="sweep"):
        linearity.measure(str(tmp_path))


def test_missing_range_fails(tmp_path):
    write_run(tmp_path, LSB * CODES, LSB * CODES)
    (tmp_path / "linearity_lo.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        linearity.measure(str(tmp_path))


def test_short_sweep_fails(tmp_path):
    write_table(tmp_path / "linearity_hi.txt", ["v-sweep", "ip"], [np.arange(100.0), LSB * np.arange(100)])
    write_table(tmp_path / "linearity_lo.txt", ["v-sweep", "ip"], [CODES * 1.0, LSB * CODES])
    with pytest.raises(MeasurementError, match="rows"):
        linearity.measure(str(tmp_path))
