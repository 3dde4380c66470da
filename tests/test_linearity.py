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


UNITS = np.array([16] * 15 + [1, 2, 4, 8], dtype=float)
UNIT = LSB


def test_ideal_cells_build_a_ramp():
    current = linearity.code_currents(UNIT * UNITS)
    assert np.allclose(current, UNIT * CODES)


def test_code_matrix_counts_units():
    assert np.array_equal(linearity.code_matrix() @ UNITS, CODES)


def test_unary_cell_error_gives_known_inl():
    cells = UNIT * UNITS
    cells[0] *= 1.05           # first unary cell 0.8 LSB heavy
    inl, dnl, _ = endpoint_linearity(linearity.code_currents(cells))
    # the endpoint line runs to 255.8 LSB, so the peak is at code 16
    assert worst(inl) == pytest.approx(16.8 * 255 / 255.8 - 16, rel=1e-9)
    assert dnl[15] == pytest.approx(1.8 * 255 / 255.8 - 1, rel=1e-9)


@pytest.mark.parametrize("heavy, light, expected", [(0, 1, 16.8 * 255 / 255.48 - 16), (1, 0, 32.48 * 255 / 255.48 - 32)])
def test_two_unequal_cells_in_either_order(heavy, light, expected):
    # +0.8 LSB and -0.32 LSB; the peak follows whichever cell comes first in the code
    cells = UNIT * UNITS
    cells[heavy] *= 1.05
    cells[light] *= 0.98
    inl, _, _ = endpoint_linearity(linearity.code_currents(cells))
    assert worst(inl) == pytest.approx(expected, rel=1e-9)


def test_dead_cell_fails():
    cells = UNIT * UNITS
    cells[3] = 0.0
    with pytest.raises(MeasurementError, match="not positive"):
        linearity.code_currents(cells)


def write_run(folder, cells_hi, cells_lo, checks=None):
    names = [f"cell{k}" for k in range(19)]
    for tag, cells in (("hi", cells_hi), ("lo", cells_lo)):
        current = linearity.code_currents(cells)
        write_table(folder / f"linearity_cells_{tag}.txt", names + ["ip"], [[value] for value in cells] + [[0.0]])
        for code in (127, 128, 255):
            value = current[code] if checks is None else checks(tag, code, current[code])
            write_table(folder / f"linearity_{tag}_{code}.txt", ["ip"], [[value]])


def test_measure_prints_both_ranges(tmp_path, capsys):
    heavy = UNIT * UNITS
    heavy[7] *= 1.02
    write_run(tmp_path, heavy, heavy / 5)
    linearity.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = worst(endpoint_linearity(linearity.code_currents(heavy))[0])
    assert float(out["inl_hi_lsb"]) == pytest.approx(expected, rel=1e-4)
    assert float(out["inl_lo_lsb"]) == pytest.approx(expected, rel=1e-4)
    assert float(out["lsb_lo_ua"]) == pytest.approx(3.92 * (1 + 0.02 * 16 / 255) / 5, rel=1e-4)
    assert float(out["sum_error_hi_lsb"]) == pytest.approx(0, abs=1e-6)


def test_codes_that_disagree_with_their_cells_fail(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5,
              checks=lambda tag, code, value: value + (0.3 * UNIT / 5 if (tag, code) == ("lo", 128) else 0.0))
    with pytest.raises(MeasurementError, match="sum of their cells"):
        linearity.measure(str(tmp_path))


def test_missing_check_code_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    (tmp_path / "linearity_hi_255.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        linearity.measure(str(tmp_path))


def test_short_cell_file_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    write_table(tmp_path / "linearity_cells_lo.txt", [f"cell{k}" for k in range(18)] + ["ip"],
                [[UNIT]] * 18 + [[0.0]])
    with pytest.raises(MeasurementError, match="no column cell18"):
        linearity.measure(str(tmp_path))
