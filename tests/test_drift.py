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


def write_run(folder, data, viref=None):
    """The bench's files: a 27 C sweep and a nested sweep, -40 C rows first in the 1.0 mA range
    and 125 C rows first in the 200 uA range."""
    viref = viref or {"m40": 0.77, "125": 0.65}
    for tag, order in (("hi", ["m40", "125"]), ("lo", ["125", "m40"])):
        scale = 1 if tag == "hi" else 1 / 5
        supply, current = data["27"]
        write_table(folder / f"drift_{tag}_27.txt", ["v-sweep", "ip", "v(iref)"], [supply, current * scale, np.full(3, 0.7)])
        supply = np.concatenate([data[temp][0] for temp in order])
        current = np.concatenate([data[temp][1] for temp in order]) * scale
        write_table(folder / f"drift_{tag}_ends.txt", ["v-sweep", "ip", "v(iref)"],
                    [supply, current, np.repeat([viref[temp] for temp in order], 3)])


def test_measure_prints_both_ranges(tmp_path, capsys):
    write_run(tmp_path, tables())
    drift.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["fs_drift_hi_pct"]) == pytest.approx(1.2)
    assert float(out["fs_drift_lo_pct"]) == pytest.approx(1.2)
    assert float(out["viref_m40_v"]) == pytest.approx(0.77)
    assert float(out["viref_125_v"]) == pytest.approx(0.65)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, tables())
    (tmp_path / "drift_lo_ends.txt").write_text(" v-sweep ip v(iref)\n 3.0 oops 0.7\n")
    with pytest.raises(MeasurementError):
        drift.measure(str(tmp_path))


def test_sweep_that_never_reached_the_devices_fails(tmp_path):
    write_run(tmp_path, tables(), viref={"m40": 0.7, "125": 0.7})
    with pytest.raises(MeasurementError, match="did not reach"):
        drift.measure(str(tmp_path))


def test_rows_in_the_wrong_order_fail(tmp_path):
    write_run(tmp_path, tables(), viref={"m40": 0.65, "125": 0.77})
    with pytest.raises(MeasurementError, match="out of order"):
        drift.measure(str(tmp_path))


def test_change_in_the_200ua_range_is_found_in_its_own_row_order(tmp_path, capsys):
    write_run(tmp_path, tables(cold_low=0.0, hot_high=0.0))
    lines = (tmp_path / "drift_lo_ends.txt").read_text().splitlines()
    # the 200 uA range's 125 C rows come first: raise its 3.6 V point by 1%
    fields = lines[3].split()
    fields[1] = f"{float(fields[1]) * 1.01:.8e}"
    lines[3] = " " + " ".join(fields)
    (tmp_path / "drift_lo_ends.txt").write_text("\n".join(lines) + "\n")
    drift.measure(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["fs_drift_hi_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(out["fs_drift_lo_pct"]) == pytest.approx(1.0)


def test_short_temperature_sweep_fails(tmp_path):
    write_run(tmp_path, tables())
    lines = (tmp_path / "drift_hi_ends.txt").read_text().splitlines()
    (tmp_path / "drift_hi_ends.txt").write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(MeasurementError, match="rows in the temperature sweep"):
        drift.measure(str(tmp_path))
