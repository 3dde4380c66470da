import importlib.util
from pathlib import Path

import numpy as np
import pytest

from alodac_meas.wrdata import MeasurementError
from helpers import write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("gen_logic_cells", ROOT / "scripts" / "gen_logic_cells.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

NAMES = [f"cell{k}" for k in range(19)] + ["ip"]


def write_run(folder, hi, lo):
    write_table(folder / "linearity_cells_hi.txt", NAMES, [np.array([value]) for value in list(hi) + [1e-12]])
    write_table(folder / "linearity_cells_lo.txt", NAMES, [np.array([value]) for value in list(lo) + [1e-12]])


def test_ranges_and_cells_keep_their_places(tmp_path):
    hi = [64e-6 + k * 1e-9 for k in range(15)] + [4e-6, 8e-6, 16e-6, 32e-6]
    lo = [12.8e-6 - k * 1e-9 for k in range(15)] + [0.8e-6, 1.6e-6, 3.2e-6, 6.4e-6]
    write_run(tmp_path, hi, lo)
    table = gen.cell_table(tmp_path)
    assert table["hi"][0][0] == pytest.approx(64e-6)
    assert table["hi"][0][14] == pytest.approx(64.014e-6)
    assert table["hi"][0][18] == pytest.approx(32e-6)
    assert table["lo"][0][0] == pytest.approx(12.8e-6)
    assert table["lo"][0][14] == pytest.approx(12.786e-6)
    assert table["lo"][0][18] == pytest.approx(6.4e-6)
    assert not table["hi"][1].any() and not table["lo"][1].any()


def test_written_file_names_its_run(tmp_path):
    hi = [64e-6] * 15 + [4e-6, 8e-6, 16e-6, 32e-6]
    lo = [12.8e-6] * 15 + [0.8e-6, 1.6e-6, 3.2e-6, 6.4e-6]
    write_run(tmp_path, hi, lo)
    out = tmp_path / "cells.txt"
    assert gen.main([str(tmp_path), str(out), "--run", "linearity, tt, sample 1"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# linearity, tt, sample 1"
    assert "CELL port" in lines[1]
    data = [line.split() for line in lines if not line.startswith("#")]
    assert len(data) == 38
    assert data[0][:2] == ["1", "0"] and float(data[0][2]) == pytest.approx(64e-6) and float(data[0][3]) == 0
    assert data[-1][:2] == ["0", "18"] and float(data[-1][2]) == pytest.approx(6.4e-6)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        gen.cell_table(tmp_path)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "linearity_cells_hi.txt").write_text((CASES / "linearity_cells_garbled.txt").read_text())
    with pytest.raises(MeasurementError, match="not a number"):
        gen.cell_table(tmp_path)


def test_negative_current_fails(tmp_path):
    hi = [64e-6] * 15 + [4e-6, 8e-6, 16e-6, -32e-6]
    write_run(tmp_path, hi, hi)
    with pytest.raises(MeasurementError, match="cell 18"):
        gen.cell_table(tmp_path)


def test_unnamed_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="named"):
        gen.write(tmp_path / "cells.txt", {"hi": (np.ones(19), np.zeros(19))}, "  ")
