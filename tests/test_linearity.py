from pathlib import Path

import numpy as np
import pytest

from alodac_meas import linearity, probed
from alodac_meas.linearity import endpoint_linearity, worst
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

LSB = 3.92e-6
CODES = np.arange(256)
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORE = (ROOT / "circuits" / "alodac_core.sp").read_text()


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


def write_run(folder, cells_hi, cells_lo, full_hi=None, offset=0.0):
    names = [f"cell{k}" for k in range(19)]
    for tag, cells in (("hi", cells_hi), ("lo", cells_lo)):
        write_table(folder / f"linearity_cells_{tag}.txt", names + ["ip"], [[value] for value in cells] + [[offset]])
    full = linearity.code_currents(cells_hi, offset)[255] if full_hi is None else full_hi
    write_table(folder / "linearity_hi_255.txt", ["ip"], [[full]])


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_measure_prints_both_ranges(tmp_path, capsys):
    heavy = UNIT * UNITS
    heavy[7] *= 1.02
    write_run(tmp_path, heavy, heavy / 5)
    linearity.measure(str(tmp_path))
    out = figures(capsys)
    expected = worst(endpoint_linearity(linearity.code_currents(heavy))[0])
    assert out["inl_hi_lsb"] == pytest.approx(expected, rel=1e-4)
    assert out["inl_lo_lsb"] == pytest.approx(expected, rel=1e-4)
    assert out["lsb_lo_ua"] == pytest.approx(3.92 * (1 + 0.02 * 16 / 255) / 5, rel=1e-4)
    assert out["sum_error_hi_lsb"] == pytest.approx(0, abs=1e-6)
    # the 200 uA range has no whole-circuit code, so no check figure either
    assert set(out) == {"inl_hi_lsb", "dnl_hi_lsb", "lsb_hi_ua", "sum_error_hi_lsb", "inl_lo_lsb", "dnl_lo_lsb", "lsb_lo_ua"}


def test_offset_at_code_0_moves_every_code(tmp_path, capsys):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5, offset=2e-9)
    current, error = linearity.built_codes(tmp_path / "linearity_cells_hi.txt", {255: tmp_path / "linearity_hi_255.txt"}, "hi")
    assert current[0] == pytest.approx(2e-9) and current[255] == pytest.approx(255 * UNIT + 2e-9)
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("miss, passes", [(0.06, True), (-0.06, True), (0.12, False), (-0.12, False)])
def test_check_code_known_miss(tmp_path, capsys, miss, passes):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5, full_hi=(255 + miss) * UNIT)
    if passes:
        linearity.measure(str(tmp_path))
        assert figures(capsys)["sum_error_hi_lsb"] == pytest.approx(abs(miss), rel=1e-4)
    else:
        with pytest.raises(MeasurementError, match="sum of its cells"):
            linearity.measure(str(tmp_path))


def test_missing_check_code_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    (tmp_path / "linearity_hi_255.txt").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        linearity.measure(str(tmp_path))


def test_empty_check_code_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    (tmp_path / "linearity_hi_255.txt").write_text(" ip\n")
    with pytest.raises(MeasurementError, match="0 rows"):
        linearity.measure(str(tmp_path))


def test_short_cell_file_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    write_table(tmp_path / "linearity_cells_lo.txt", [f"cell{k}" for k in range(18)] + ["ip"],
                [[UNIT]] * 18 + [[0.0]])
    with pytest.raises(MeasurementError, match="no column cell18"):
        linearity.measure(str(tmp_path))


def test_garbled_cell_file_fails(tmp_path):
    write_run(tmp_path, UNIT * UNITS, UNIT * UNITS / 5)
    (tmp_path / "linearity_cells_hi.txt").write_text((CASES / "linearity_cells_garbled.txt").read_text())
    with pytest.raises(MeasurementError, match="not a number"):
        linearity.measure(str(tmp_path))


def test_ammeters_read_backwards_fail(tmp_path):
    write_run(tmp_path, -UNIT * UNITS, -UNIT * UNITS / 5, full_hi=255 * UNIT)
    with pytest.raises(MeasurementError, match="not positive"):
        linearity.measure(str(tmp_path))


# PROBED CORE

def project(tmp_path, core):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "alodac_core.sp").write_text(core)
    (tmp_path / "build" / "generated").mkdir(parents=True)
    return tmp_path / "build" / "generated" / "alodac_core_probed.sp"


def test_probed_core_made_from_the_present_core_passes(tmp_path):
    built = project(tmp_path, CORE)
    built.write_text(probed.probe(CORE))
    linearity.check_core(str(tmp_path))


def test_probed_core_older_than_the_core_fails(tmp_path):
    built = project(tmp_path, CORE.replace("T5 CELL5", "T5 CELL4"))
    built.write_text(probed.probe(CORE))
    with pytest.raises(MeasurementError, match="make generated"):
        linearity.check_core(str(tmp_path))


def test_missing_probed_core_fails(tmp_path):
    project(tmp_path, CORE)
    with pytest.raises(MeasurementError, match="no such file"):
        linearity.check_core(str(tmp_path))
