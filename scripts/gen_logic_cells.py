#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alodac_meas.model import CELLS, RANGES, write_cells  # noqa: E402
from alodac_meas.wrdata import MeasurementError, read  # noqa: E402


def cell_table(folder):
    """Cell currents of both ranges from a linearity run folder, with lambda 0, which that run does not measure."""
    names = [f"cell{k}" for k in range(CELLS)]
    table = {}
    for tag in RANGES:
        data = read(os.path.join(folder, f"linearity_cells_{tag}.txt"), names, min_rows=1)
        current = np.array([float(data[name][0]) for name in names])
        for k in np.flatnonzero(~(current > 0)):
            raise MeasurementError(f"{tag}: cell {k} current {current[k]:g} A is not positive")
        table[tag] = (current, np.zeros(CELLS))
    return table


def write(path, table, run):
    if not run.strip():
        raise MeasurementError("the run that made the characterisation must be named")
    write_cells(path, table, notes=[run.strip(), "cell currents at code 0 into each driver's CELL port; lambda not measured, written as 0"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's characterisation from a linearity run.")
    parser.add_argument("folder", help="run folder holding linearity_cells_hi.txt and linearity_cells_lo.txt")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the command, corner, sample and commit of the run")
    args = parser.parse_args(argv)
    try:
        write(args.output, cell_table(args.folder), args.run)
    except MeasurementError as error:
        print(f"gen_logic_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
