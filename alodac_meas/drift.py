import os

import numpy as np

from .wrdata import MeasurementError, emit, main_wrapper, read

TEMPERATURES = ["m40", "27", "125"]
SUPPLIES = [3.0, 3.3, 3.6]
NOMINAL = ("27", 3.3)
SWEPT = {"hi": ["m40", "125"], "lo": ["125", "m40"]}    # order of each nested sweep's rows
LEAST_IREF_SHIFT_V = 0.01   # V(IREF) moves about 0.12 V from -40 to 125 C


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


def split_ends(data, order):
    """The nested sweep's rows as one table for each of its temperatures, in the given order,
    with V(IREF) of each."""
    rows = len(SUPPLIES) * len(order)
    if data["ip"].size != rows:
        raise MeasurementError(f"{data['ip'].size} rows in the temperature sweep, {rows} expected")
    tables, viref = {}, {}
    for number, temp in enumerate(order):
        part = slice(number * len(SUPPLIES), (number + 1) * len(SUPPLIES))
        tables[temp] = (data["v-sweep"][part], data["ip"][part])
        viref[temp] = float(np.mean(data["v(iref)"][part]))
    # V_GS of the reference input falls as it gets hot
    if viref["m40"] - viref["125"] < LEAST_IREF_SHIFT_V:
        raise MeasurementError(f"V(IREF) {viref['m40']:.4f} V at -40 C and {viref['125']:.4f} V at 125 C: "
                               "the temperature sweep did not reach the devices, or its rows are out of order")
    return tables, viref


def measure(folder):
    columns = ["v-sweep", "ip", "v(iref)"]
    for tag in ("hi", "lo"):
        data = read(os.path.join(folder, f"drift_{tag}_27.txt"), columns, min_rows=len(SUPPLIES))
        tables = {"27": (data["v-sweep"], data["ip"])}
        ends, viref = split_ends(read(os.path.join(folder, f"drift_{tag}_ends.txt"), columns, min_rows=len(SUPPLIES)),
                                 SWEPT[tag])
        tables.update(ends)
        if tag == "hi":
            for temp in ("m40", "125"):
                emit(f"viref_{temp}_v", viref[temp])
        emit(f"fs_drift_{tag}_pct", drift(tables))


if __name__ == "__main__":
    main_wrapper(measure)
