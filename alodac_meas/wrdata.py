import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    """A bench result that can't be measured."""


def read(path, columns, min_rows=2):
    """Return a dict of the named columns, each a numpy array."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    return {name: table[:, names.index(name)] for name in columns}


def run_dir(argv):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
    return folder


def emit(name, value, digits=5):
    """Print one figure in the form that the sign-off reads."""
    print(f"{name} = {value:.{digits}g}")


def main_wrapper(measure):
    """Run a measurement; any failure exits non-zero with its reason."""
    try:
        measure(run_dir(sys.argv))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
