import os
from pathlib import Path

import numpy as np
import pytest

from alodac_meas import model
from alodac_meas.linearity import code_currents
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 3.92e-6
WEIGHTS = np.array([16.0] * 15 + [1.0, 2.0, 4.0, 8.0])
NAMES = [f"cell{k}" for k in range(19)]


def ideal_log(bump_cell=None):
    lines = []
    for bit, unit in ((1, LSB), (0, LSB / 5)):
        weights = WEIGHTS.copy()
        if bump_cell is not None:
            weights[bump_cell] += 1
        for code, current in enumerate(code_currents(weights * unit)):
            lines.append(f"{bit} {code} {current:.15e} 0.0 {current * 1800:.15e}")
    return "\n".join(lines) + "\n"


# INL DIFFERENCE

def test_one_lsb_more_in_a_mid_cell_gives_known_error():
    # T7 carries 17 LSB: the transistor INL is -c/256 below code 128 and (255 - c)/256 above
    ideal = code_currents(WEIGHTS * LSB)
    bumped = code_currents(np.where(np.arange(19) == 7, 17.0, WEIGHTS) * LSB)
    assert model.inl_error(ideal, bumped) == pytest.approx(127 / 256, rel=1e-9)


def test_inl_error_is_the_same_in_either_order():
    ideal = code_currents(WEIGHTS * LSB)
    low = code_currents(np.where(np.arange(19) == 3, 15.4, WEIGHTS) * LSB)
    assert model.inl_error(ideal, low) == pytest.approx(model.inl_error(low, ideal))
    assert model.inl_error(ideal, ideal) < 1e-9


# LAMBDA

def test_lambda_known_value_and_sign():
    zero = np.full(19, 1e-5)
    full = zero * (1 + 1e-6)
    slope = model.lambdas(zero, full, 1.8)
    assert slope == pytest.approx(np.full(19, 1e-6 / 1.8), rel=1e-6)
    assert model.lambdas(full, zero, 1.8)[0] < 0


def test_lambda_refuses_a_missing_cell():
    with pytest.raises(MeasurementError):
        model.lambdas(np.full(18, 1e-5), np.full(18, 1e-5), 1.8)


@pytest.mark.parametrize("zero, full", [(1.800001, 1.935000), (1.935000, 1.800001), (1.7944880, 1.7960233), (1.9, 1.9)])
def test_sweep_step_stays_within_the_span(zero, full):
    values = model.cell_values({"hi": (zero, full, 1.8)})
    start, stop, step = (float(values[f"VCELL_{name}_HI"]) for name in ("ZERO", "FULL", "STEP"))
    assert start == pytest.approx(zero, abs=1e-6)
    assert step != 0 and np.sign(step) == np.sign(stop - start)
    assert abs(step) <= abs(stop - start) and abs(step) > 0.99 * abs(stop - start)


# SAME SAMPLE

def test_same_sample_passes_equal_bias():
    difference = model.sample_difference((40e-6, 2.4229), (40e-6, 2.4229))
    model.same_sample({"hi": difference, "lo": difference})


@pytest.mark.parametrize("block, core", [((40e-6, 2.4229), (40.04e-6, 2.4229)), ((40.04e-6, 2.4229), (40e-6, 2.4229)),
                                         ((40e-6, 2.4229), (40e-6, 2.4239)), ((40e-6, 2.4239), (40e-6, 2.4229))])
def test_another_sample_is_refused_in_either_order(block, core):
    difference = model.sample_difference(block, core)
    with pytest.raises(MeasurementError, match="not one mismatch sample"):
        model.same_sample({"lo": difference})


def test_sample_difference_known_values():
    replica, vbp = model.sample_difference((40.004e-6, 2.4229), (40e-6, 2.4228))
    assert replica == pytest.approx(1e-4, rel=1e-6)
    assert vbp == pytest.approx(1e-4, rel=1e-6)


# CHARACTERISATION FILE

def test_model_reads_what_the_bench_writes(tmp_path):
    current = WEIGHTS * LSB
    slope = np.full(19, 0.01)
    model.write_cells(tmp_path / "alodac_cells.txt", {"hi": (current, slope), "lo": (current / 5, slope)})
    codes = model.run_model(tmp_path)
    # I = I0 (1 + lambda R I) solved for I
    assert codes["hi"][255] == pytest.approx(255 * LSB / (1 - 0.01 * 1800 * 255 * LSB), rel=1e-6)
    assert codes["lo"][1] == pytest.approx(LSB / 5 / (1 - 0.01 * 1800 * LSB / 5), rel=1e-6)


@pytest.mark.parametrize("name", ["model_cells_missing.txt", "model_cells_garbled.txt", None])
def test_model_refuses_a_bad_characterisation(tmp_path, name):
    if name:
        (tmp_path / "alodac_cells.txt").write_text((Path(CASES) / name).read_text())
    with pytest.raises(MeasurementError, match="model run failed"):
        model.run_model(tmp_path)


# MODEL LOG

def test_model_log_gives_every_code():
    codes = model.parse_model(ideal_log())
    assert codes["hi"][255] == pytest.approx(255 * LSB)
    assert codes["lo"][1] == pytest.approx(LSB / 5)


def test_short_model_log_fails():
    with open(os.path.join(CASES, "model_log_short.txt")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError, match="every code"):
        model.parse_model(text)


def test_garbled_model_log_fails():
    text = ideal_log().replace("1 7 ", "1 7 x", 1)
    with pytest.raises(MeasurementError):
        model.parse_model(text)


# TRANSISTOR CODES

def write_core(folder, cells_hi, cells_lo):
    for tag, cells in (("hi", cells_hi), ("lo", cells_lo)):
        write_table(folder / f"model_core_{tag}.txt", ["avdd"] + NAMES + ["ip"], [[3.3]] + [[c] for c in cells] + [[1e-10]])


def test_transistor_codes_from_cells(tmp_path):
    write_core(tmp_path, WEIGHTS * LSB, WEIGHTS * LSB / 5)
    codes = model.transistor_codes(tmp_path)
    assert codes["hi"][128] == pytest.approx(128 * LSB + 1e-10)
    assert codes["lo"][255] == pytest.approx(51 * LSB + 1e-10)


def test_transistor_codes_refuse_a_cell_that_is_not_positive(tmp_path):
    cells = WEIGHTS * LSB
    cells[4] = 0.0
    write_core(tmp_path, cells, WEIGHTS * LSB / 5)
    with pytest.raises(MeasurementError, match="not positive"):
        model.transistor_codes(tmp_path)


def test_transistor_codes_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model.transistor_codes(tmp_path)


# DECKS

def test_render_refuses_a_placeholder_without_value(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\nv1 a 0 $VCELL_ZERO_HI\n")
    assert "v1 a 0 1.9" in model.render(deck, {"SIGNOFF_HEADER": "h.spice", "VCELL_ZERO_HI": 1.9})
    with pytest.raises(MeasurementError, match="VCELL_ZERO_HI"):
        model.render(deck, {"SIGNOFF_HEADER": "h.spice"})


@pytest.mark.parametrize("deck", [model.CORE_DECK, model.CELLS_DECK])
def test_decks_take_every_value_the_bench_gives(deck):
    values = {"ROOT": "/root", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "PROBED_CORE": "p.sp",
              **model.cell_values({"hi": (1.9, 1.93, 1.8), "lo": (1.9, 1.901, 0.36)})}
    text = model.render(deck, values)
    assert "@" not in text     # no device read inside a block
    assert "vreplica" in text


def test_whole_core_deck_reads_the_probed_core():
    text = model.render(model.CORE_DECK, {"ROOT": "/root", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                                          "PROBED_CORE": "/run/alodac_core_probed.sp"})
    assert ".include /run/alodac_core_probed.sp" in text
    assert "alodac_core_probed\n" in text and "alodac_core.sp" not in text


def test_switch_levels_refuse_an_empty_span(tmp_path):
    for tag in ("hi", "lo"):
        write_table(tmp_path / f"model_switch_{tag}.txt", ["v-sweep", "vcell"], [[0.0, 0.0], [1.9, 1.92]])
    with pytest.raises(MeasurementError, match="span"):
        model.switch_levels(tmp_path)
