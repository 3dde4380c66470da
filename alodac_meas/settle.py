import os

import numpy as np

from .edges import crossings, last_outside, mean_over
from .wrdata import MeasurementError, emit, main_wrapper, read

LOAD_OHM = 1800.0
FULL_SCALE_A = {"hi": 1.0e-3, "lo": 0.2e-3}
FULL_SIZE = 0.9      # least share of the nominal step that counts as a full-scale step
AVERAGE_S = 10e-9    # window for the levels before an edge and at the end of its period
PERIOD_S = 500e-9    # 2 MS/s: a step is judged until the next code or for one period
RECOVERY_S = 2e-6    # range-change budget; no step is judged this soon after a RANGE edge


def settle_times(time, code, range_pin, output):
    """Settling time of each full-scale step, by range and direction.

    code is a driver input that rises for 0 to 255 and falls for 255 to 0. A step is
    judged from its input edge to the next edge, the end of the record or one period, and
    only once the bias has had the range-change budget to recover from a RANGE edge.
    """
    half = 0.5 * np.max(code)
    edges = crossings(time, code, half)
    if not edges:
        raise MeasurementError("the code input never changed")

    range_edges = [when for when, _ in crossings(time, range_pin, 0.5 * np.max(range_pin))]
    results = {}
    for number, (when, direction) in enumerate(edges):
        stop = min(edges[number + 1][0] if number + 1 < len(edges) else time[-1], when + PERIOD_S)
        recent = [edge for edge in range_edges if when - RECOVERY_S < edge <= stop]
        if recent:
            raise MeasurementError(
                f"step at {when * 1e9:.1f} ns: RANGE edge at {recent[0] * 1e9:.1f} ns, "
                f"less than {RECOVERY_S * 1e6:g} us before it or during it")
        tag = "hi" if np.interp(when, time, range_pin) > 0.5 * np.max(range_pin) else "lo"
        before = mean_over(time, output, when - AVERAGE_S, when)
        final = mean_over(time, output, stop - AVERAGE_S, stop)
        step = final - before
        nominal = FULL_SCALE_A[tag] * LOAD_OHM
        if direction * step < FULL_SIZE * nominal:
            raise MeasurementError(
                f"step at {when * 1e9:.1f} ns ({tag}) was {step:.4g} V, "
                f"not a full-scale {'rise' if direction > 0 else 'fall'} of {nominal:.3g} V")
        lsb = abs(step) / 255
        key = (tag, "rise" if direction > 0 else "fall")
        if key in results:
            raise MeasurementError(f"two {key[1]} steps in the {tag} range")
        results[key] = (last_outside(time, output, when, stop, final, 0.5 * lsb), abs(step))
    return results


def measure(folder):
    data = read(os.path.join(folder, "settle.txt"), ["time", "v(t0)", "v(range)", "v(loadp)"], min_rows=100)
    results = settle_times(data["time"], data["v(t0)"], data["v(range)"], data["v(loadp)"])
    apart = []
    for tag in ("hi", "lo"):
        found = [results.get((tag, way)) for way in ("rise", "fall")]
        if None in found:
            raise MeasurementError(f"no rise and fall step in the {tag} range")
        emit(f"settle_rise_{tag}_ns", found[0][0] * 1e9)
        emit(f"settle_fall_{tag}_ns", found[1][0] * 1e9)
        emit(f"settle_{tag}_ns", max(found[0][0], found[1][0]) * 1e9)
        emit(f"settle_step_{tag}_v", min(found[0][1], found[1][1]))
        apart.append(abs(found[0][0] - found[1][0]))
    # the rise and the fall of a range settle on the same pole once the cell nodes hold still
    emit("settle_rise_fall_ns", max(apart) * 1e9)
    emit("settle_worst_ns", max(time for time, _ in results.values()) * 1e9)


if __name__ == "__main__":
    main_wrapper(measure)
