import numpy as np
import pytest

from alodac_meas import drift
from alodac_meas.wrdata import MeasurementError
from helpers import write_table

SUPPLY = np.array([3.0, 3.3, 3.6])


def tables(cold_low=-0.008, hot_high=0.012, nominal=1e-3):
    flat = np.full(3, nominal)
    cold = flat.copy()
    cold[0] *= 1 + cold_low
    hot = flat.copy()
    hot[2] *= 1 + hot_high
    return {"m40": (SUPPLY, cold), "27": (SUPPLY, flat), "125": (SUPPLY, hot)}


@pytest.mark.parametrize("cold, hot", [(-0.008, 0.012), (0.012, -0.008), (-0.012, 0.008)])
def test_largest_change_in_either_direction(cold, hot):
    assert drift.drift(tables(cold, hot)) == pytest.approx(1.2)


def test_change_is_against_the_nominal_point():
    data = tables(0.0, 0.0)
    data["27"][1][1] *= 0.98       # 3.3 V, 27 C lower: every other point reads 2.04% high
    assert drift.drift(data) == pytest.approx(100 * (1 / 0.98 - 1))


def test_missing_temperature_fails():
    data = tables()
    del data["125"]
    with pytest.raises(MeasurementError, match="temperatures"):
        drift.drift(data)


def test_wrong_supply_sweep_fails():
    data = tables()
    data["m40"] = (np.array([3.0, 3.2, 3.6]), data["m40"][1])
    with pytest.raises(MeasurementError, match="supply"):
        drift.drift(data)


def write_run(folder, data):
    for tag in ("hi", "lo"):
        for temp, (supply, current) in data.items():
            write_table(folder / f"drift_{tag}_{temp}.txt", ["v-sweep", "ip", "v(iref)"],
                        [supply, current if tag == "hi" else current / 5, np.full(3, 0.7)])


def test_measure_prints_both_ranges(tmp_path, capsys):
    write_run(tmp_path, tables())
    drift.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["fs_drift_hi_pct"]) == pytest.approx(1.2)
    assert float(out["fs_drift_lo_pct"]) == pytest.approx(1.2)
    assert float(out["viref_m40_v"]) == pytest.approx(0.7)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, tables())
    (tmp_path / "drift_lo_125.txt").write_text(" v-sweep ip v(iref)\n 3.0 oops 0.7\n")
    with pytest.raises(MeasurementError):
        drift.measure(str(tmp_path))
