import numpy as np
import pytest

from alodac_meas.wrdata import MeasurementError, read
from helpers import write_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_named_columns(tmp_path):
    path = tmp_path / "good.txt"
    write_table(path, ["v-sweep", "ip", "in"], [np.arange(4.0), np.arange(4.0) * 2, np.zeros(4)])
    data = read(path, ["ip", "v-sweep"])
    assert data["ip"].tolist() == [0, 2, 4, 6]
    assert data["v-sweep"].tolist() == [0, 1, 2, 3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read(tmp_path / "absent.txt", ["ip"])


@pytest.mark.parametrize("name, reason", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_no_header.txt", "no column"),
    ("wrdata_nan.txt", "not finite"),
])
def test_bad_files_fail(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        read(CASES / name, ["v-sweep", "ip"])


def test_too_few_rows_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, ["v-sweep", "ip"], [np.arange(3.0), np.ones(3)])
    with pytest.raises(MeasurementError, match="rows"):
        read(path, ["ip"], min_rows=256)
