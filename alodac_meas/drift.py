import os

import numpy as np

from .wrdata import MeasurementError, emit, main_wrapper, read

TEMPERATURES = ["m40", "27", "125"]
SUPPLIES = [3.0, 3.3, 3.6]
NOMINAL = ("27", 3.3)


def drift(tables):
    """Largest full-scale change in percent from its 3.3 V, 27 C value.

    tables maps a temperature tag to (supply voltages, full-scale currents).
    """
    if set(tables) != set(TEMPERATURES):
        raise MeasurementError(f"temperatures {sorted(tables)}, expected {TEMPERATURES}")
    for tag, (supply, _) in tables.items():
        if not np.allclose(supply, SUPPLIES, atol=1e-6):
            raise MeasurementError(f"{tag}: supply sweep {list(supply)}, expected {SUPPLIES}")
    supply, current = tables[NOMINAL[0]]
    nominal = current[SUPPLIES.index(NOMINAL[1])]
    if not nominal > 0:
        raise MeasurementError("full scale at 3.3 V, 27 C is not positive")
    worst = max(float(np.max(np.abs(current / nominal - 1.0))) for _, current in tables.values())
    return 100.0 * worst


def measure(folder):
    for tag in ("hi", "lo"):
        tables = {}
        for temp in TEMPERATURES:
            data = read(os.path.join(folder, f"drift_{tag}_{temp}.txt"), ["v-sweep", "ip", "v(iref)"], min_rows=3)
            tables[temp] = (data["v-sweep"], data["ip"])
            if tag == "hi" and temp != "27":
                emit(f"viref_{temp}_v", float(np.mean(data["v(iref)"])))
        emit(f"fs_drift_{tag}_pct", drift(tables))


if __name__ == "__main__":
    main_wrapper(measure)
