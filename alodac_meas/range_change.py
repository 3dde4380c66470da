import os

import numpy as np

from .edges import crossings, last_outside, mean_over
from .wrdata import MeasurementError, emit, main_wrapper, read

CODE = 255
FINAL_S = 50e-9             # window before the next edge that gives the settled level
RATIO_WINDOW = (4.5, 5.5)   # level ratio that shows RANGE really changed


def recovery_times(time, code, range_pin, output):
    """Time for the output to come back within 0.5 LSB after each RANGE edge, by direction.

    Edges before the code input rises are the supply ramp, not range changes. A range is
    judged from its edge to the next edge or the end of the record.
    """
    started = [when for when, direction in crossings(time, code, 0.5 * np.max(code)) if direction > 0]
    if not started:
        raise MeasurementError("the code input never rose")
    edges = [edge for edge in crossings(time, range_pin, 0.5 * np.max(range_pin)) if edge[0] > started[0]]
    if not edges:
        raise MeasurementError("RANGE never changed while the code was held")

    results = {}
    levels = {}
    for number, (when, direction) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        final = mean_over(time, output, stop - FINAL_S, stop)
        band = 0.5 * final / CODE
        seconds = last_outside(time, output, when, stop, final, band)
        if seconds > stop - when - FINAL_S:
            raise MeasurementError(f"output not settled {(stop - when) * 1e9:.0f} ns after the RANGE edge at {when * 1e6:.3f} us")
        tag = "hi" if direction > 0 else "lo"
        if tag in results:
            raise MeasurementError(f"two RANGE edges to the {tag} range")
        results[tag] = seconds
        levels[tag] = final
    if set(results) != {"hi", "lo"}:
        raise MeasurementError("the run lacks a RANGE edge in each direction")

    ratio = levels["hi"] / levels["lo"] if levels["lo"] > 0 else float("inf")
    if not RATIO_WINDOW[0] < ratio < RATIO_WINDOW[1]:
        raise MeasurementError(f"level ratio {ratio:.3g} shows no range change")
    return results, levels


def measure(folder):
    data = read(os.path.join(folder, "range_change.txt"), ["time", "v(t0)", "v(range)", "v(loadp)"], min_rows=100)
    results, levels = recovery_times(data["time"], data["v(t0)"], data["v(range)"], data["v(loadp)"])
    emit("recovery_to_lo_us", results["lo"] * 1e6)
    emit("recovery_to_hi_us", results["hi"] * 1e6)
    emit("level_hi_v", levels["hi"])
    emit("level_lo_v", levels["lo"])


if __name__ == "__main__":
    main_wrapper(measure)
