import os

import numpy as np

from . import probed
from .wrdata import MeasurementError, emit, main_wrapper, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROBED_CORE = os.path.join("build", "generated", "alodac_core_probed.sp")

CODES = 256
UNARY = 15
BINARY = 4
CELLS = UNARY + BINARY
CHECK_CODES = {"hi": [255], "lo": []}    # solved whole in each range
SUM_TOLERANCE_LSB = 0.1    # whole-circuit codes against the sum of their cells


def code_matrix():
    """Which of the 19 cells each code steers to IOUTP (unary cells first)."""
    codes = np.arange(CODES)
    unary = codes[:, None] >= 16 * (np.arange(UNARY)[None, :] + 1)
    binary = (codes[:, None] >> np.arange(BINARY)[None, :]) & 1
    return np.hstack([unary, binary]).astype(float)


def code_currents(cells, offset=0.0):
    """IOUTP current of every code from the cell currents."""
    cells = np.asarray(cells, dtype=float)
    if cells.shape != (CELLS,):
        raise MeasurementError(f"{cells.size} cell currents, {CELLS} needed")
    if not np.all(cells > 0):
        raise MeasurementError("a cell current is not positive")
    return code_matrix() @ cells + offset


def endpoint_linearity(current):
    """INL and DNL in LSB against the line through the first and last code."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise MeasurementError(f"{current.size} codes, {CODES} needed")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full scale {current[-1] - current[0]:.4g} A is not positive")
    inl = (current - current[0]) / lsb - np.arange(CODES)
    dnl = np.diff(current) / lsb - 1.0
    return inl, dnl, lsb


def worst(values):
    """The largest magnitude, whichever its sign."""
    return float(np.max(np.abs(values)))


def sum_error(current, checks, lsb):
    """Largest difference in LSB between whole-circuit codes and the sum of their cells."""
    return max(abs(current[code] - value) / lsb for code, value in checks.items())


def built_codes(cell_path, check_paths, tag):
    """IOUTP of every code from the cell currents at code 0, and the largest miss in LSB of the
    whole-circuit codes in check_paths against the sum of their cells (None without any)."""
    names = [f"cell{k}" for k in range(CELLS)]
    data = read(cell_path, names + ["ip"], min_rows=1)
    cells = np.array([data[name][0] for name in names])
    current = code_currents(cells, offset=float(data["ip"][0]))
    if not check_paths:
        return current, None

    checks = {code: float(read(path, ["ip"], min_rows=1)["ip"][0]) for code, path in check_paths.items()}
    lsb = (current[-1] - current[0]) / (CODES - 1)
    error = sum_error(current, checks, lsb)
    if error > SUM_TOLERANCE_LSB:
        codes = ", ".join(str(code) for code in checks)
        raise MeasurementError(f"{tag}: whole-circuit code {codes} differs from the sum of its cells by {error:.3f} LSB")
    return current, error


def measure_range(folder, tag):
    checks = {code: os.path.join(folder, f"linearity_{tag}_{code}.txt") for code in CHECK_CODES[tag]}
    current, error = built_codes(os.path.join(folder, f"linearity_cells_{tag}.txt"), checks, tag)
    inl, dnl, lsb = endpoint_linearity(current)
    return inl, dnl, lsb, error


def check_core(root):
    """Refuse a run whose probed core is missing or was not made from the present alodac_core."""
    built = os.path.join(root, PROBED_CORE)
    if not os.path.isfile(built):
        raise MeasurementError(f"{built}: no such file (make generated)")
    with open(os.path.join(root, "circuits", "alodac_core.sp")) as handle:
        expected = probed.probe(handle.read())
    with open(built) as handle:
        if handle.read() != expected:
            raise MeasurementError(f"{built} was not made from the present circuits/alodac_core.sp (make generated)")


def measure(folder):
    for tag in ("hi", "lo"):
        inl, dnl, lsb, error = measure_range(folder, tag)
        emit(f"inl_{tag}_lsb", worst(inl))
        emit(f"dnl_{tag}_lsb", worst(dnl))
        emit(f"lsb_{tag}_ua", lsb * 1e6)
        if error is not None:
            emit(f"sum_error_{tag}_lsb", error)


def run(folder):
    check_core(ROOT)
    measure(folder)


if __name__ == "__main__":
    main_wrapper(run)
