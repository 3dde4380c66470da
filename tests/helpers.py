import numpy as np


def write_table(path, names, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
