#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alodac_meas.wrdata import MeasurementError, read  # noqa: E402

CELLS = 19
RANGES = {"hi": 1, "lo": 0}   # the model's range bit: 1 for 1.0 mA


def cell_rows(folder):
    """(range bit, cell, current, lambda) of every cell from a linearity run folder."""
    names = [f"cell{k}" for k in range(CELLS)]
    rows = []
    for tag, range_bit in RANGES.items():
        data = read(os.path.join(folder, f"linearity_cells_{tag}.txt"), names, min_rows=1)
        for k, name in enumerate(names):
            current = float(data[name][0])
            if not current > 0:
                raise MeasurementError(f"{tag}: cell {k} current {current:g} A is not positive")
            # lambda is not measured by the linearity run
            rows.append((range_bit, k, current, 0.0))
    return sorted(rows, key=lambda row: (-row[0], row[1]))


def write(path, rows, run):
    if not run.strip():
        raise MeasurementError("the run that made the characterisation must be named")
    with open(path, "w") as handle:
        handle.write(f"# {run.strip()}\n")
        handle.write("# cell currents at code 0 through each OUTN switch; lambda not measured, written as 0\n")
        handle.write("# range cell current_a lambda_per_v\n")
        for range_bit, k, current, slope in rows:
            handle.write(f"{range_bit} {k} {current:.6e} {slope:.3e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's characterisation from a linearity run.")
    parser.add_argument("folder", help="run folder holding linearity_cells_hi.txt and linearity_cells_lo.txt")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the command, corner, sample and commit of the run")
    args = parser.parse_args(argv)
    try:
        write(args.output, cell_rows(args.folder), args.run)
    except MeasurementError as error:
        print(f"gen_logic_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
