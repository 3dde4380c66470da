import os

import numpy as np

from .wrdata import MeasurementError, emit, main_wrapper, read

CODES = 256


def endpoint_linearity(current):
    """INL and DNL in LSB against the line through the first and last code."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise MeasurementError(f"{current.size} codes, {CODES} needed")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full scale {current[-1] - current[0]:.4g} A is not positive")
    codes = np.arange(CODES)
    inl = (current - current[0]) / lsb - codes
    dnl = np.diff(current) / lsb - 1.0
    return inl, dnl, lsb


def worst(values):
    """The largest magnitude, whichever its sign."""
    return float(np.max(np.abs(values)))


def measure_range(path):
    data = read(path, ["v-sweep", "ip"], min_rows=CODES)
    codes = data["v-sweep"]
    if data["ip"].size != CODES or not np.allclose(codes, np.arange(CODES)):
        raise MeasurementError(f"{path}: sweep is not codes 0 to {CODES - 1}")
    return endpoint_linearity(data["ip"])


def measure(folder):
    for tag in ("hi", "lo"):
        inl, dnl, lsb = measure_range(os.path.join(folder, f"linearity_{tag}.txt"))
        emit(f"inl_{tag}_lsb", worst(inl))
        emit(f"dnl_{tag}_lsb", worst(dnl))
        emit(f"lsb_{tag}_ua", lsb * 1e6)


if __name__ == "__main__":
    main_wrapper(measure)
