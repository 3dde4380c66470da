import os

import numpy as np

from .edges import crossings, mean_over, value_at
from .wrdata import MeasurementError, emit, main_wrapper, read

HELD_CODE = 112          # T0 to T6 held high by the bench
WEIGHTS = {"v(t7)": 16, "v(b0)": 1}
LSB_A = {"hi": 1.0e-3 / 255, "lo": 0.2e-3 / 255}
DATA_WAIT_S = 250e-9     # settling time of the specification
RANGE_WAIT_S = 2e-6      # range-change budget
AVERAGE_S = 20e-9        # a level is the mean over this window, ending at its judging time
GUARD_S = 10e-9          # no state is judged closer than this to the next edge
TOGETHER_S = 2e-9        # data edges closer than this are one change of code
BAND_LSB = 0.5
NOMINAL_BAND = 0.1       # held-code current within 10% of code x nominal LSB
RATIO_WINDOW = (4.5, 5.5)
VCASR_BAND_V = 0.05
RAIL_BAND = 0.1          # a latch side is at a rail within 10% of AVDD

# level-shifter latch of each input: (side that falls, side that rises) when the input is high
LATCHES = {
    "v(t7)": ("v(xdut.xdrv7.shp)", "v(xdut.xdrv7.shn)"),
    "v(b0)": ("v(xdut.xdrv15.shp)", "v(xdut.xdrv15.shn)"),
    "v(range)": ("v(xdut.xrange.shiftb)", "v(xdut.xrange.shift)"),
}
# cell node of each toggled cell: T7's unary cell and B0's
CELL_NODES = {"v(xdut.cell7)": "v(t7)", "v(xdut.cell15)": "v(b0)"}
COLUMNS = ["time", "v(t7)", "v(b0)", "v(range)", "v(avdd)", "iout", "v(xdut.vcasr)", "v(xdut.vcasr0)"] + [
    name for pair in LATCHES.values() for name in pair] + list(CELL_NODES)


def events(data):
    """Input edges after the supply ramp, in time order, as (time, input, direction)."""
    half = 0.5 * np.max(data["v(range)"])
    found = []
    for name in WEIGHTS:
        found += [(when, name, direction) for when, direction in crossings(data["time"], data[name], half)]
    if not found:
        raise MeasurementError("neither toggled input ever changed")

    # inputs that move together make one state
    found.sort()
    together = [found[0]]
    for event in found[1:]:
        if event[0] - together[-1][0] >= TOGETHER_S:
            together.append(event)
    found = together

    # RANGE rises with DVDD, so only its edges after the first data edge are range changes
    first = min(when for when, _, _ in found)
    found += [(when, "v(range)", direction) for when, direction in crossings(data["time"], data["v(range)"], half)
              if when > first]
    if not any(name == "v(range)" for _, name, _ in found):
        raise MeasurementError("RANGE never changed after the first data edge")
    return sorted(found), half


def latch_misses(data, when, half):
    """Level-shifter latches that do not sit at the rails their inputs call for."""
    time = data["time"]
    supply = value_at(time, data["v(avdd)"], when)
    misses = []
    for name, (falls, rises) in LATCHES.items():
        high = value_at(time, data[name], when) > half
        low_side, high_side = (falls, rises) if high else (rises, falls)
        if value_at(time, data[low_side], when) > RAIL_BAND * supply:
            misses.append(low_side)
        if value_at(time, data[high_side], when) < (1 - RAIL_BAND) * supply:
            misses.append(high_side)
    return misses


def states(data, found, half):
    """Each state the bench held, with its cause, code, range, current and latches at its judging time."""
    time = data["time"]
    result = []
    starts = [(None, None, 0)] + found
    for number, (start, cause, direction) in enumerate(starts):
        stop = starts[number + 1][0] if number + 1 < len(starts) else time[-1]
        if cause is None:
            judged = stop - GUARD_S
        else:
            judged = start + (RANGE_WAIT_S if cause == "v(range)" else DATA_WAIT_S)
            if judged > stop - GUARD_S:
                raise MeasurementError(
                    f"edge of {cause} at {start * 1e6:.3f} us: next change or end of record before it is judged")
        code = HELD_CODE + sum(weight for name, weight in WEIGHTS.items()
                               if value_at(time, data[name], judged) > half)
        level = "hi" if value_at(time, data["v(range)"], judged) > half else "lo"
        current = mean_over(time, data["iout"], judged - AVERAGE_S, judged)
        result.append({"start": start, "cause": cause, "direction": direction, "code": code, "range": level,
                       "judged": judged, "current": current, "latches": latch_misses(data, judged, half)})
    return result


def references(held_states):
    """Held-code current of each range, from states that no RANGE edge began."""
    result = {}
    for level in ("hi", "lo"):
        held = [s["current"] for s in held_states
                if s["range"] == level and s["code"] == HELD_CODE and s["cause"] != "v(range)"]
        if not held:
            raise MeasurementError(f"no settled state at the held code in the {level} range")
        result[level] = float(np.mean(held))
        if not result[level] > 0:
            raise MeasurementError(f"{level} range: held-code current {result[level]:.4g} A is not positive")
    return result


def cell_move(data, found):
    """Largest move of a toggled cell's node, in V, between the output at 0 V and the one at 1.8 V.

    The bench holds IOUTP at 0 V and IOUTN at 1.8 V. Each state with the toggled inputs high
    (cells on IOUTP) is compared with the mean of the states before and after it (cells on
    IOUTN), each level read over the last AVERAGE_S before the next edge less GUARD_S, so
    that a bias still drifting from the supply ramp cancels to first order.
    """
    time = data["time"]
    starts = [when for when, _, _ in found]
    stops = starts[1:] + [time[-1]]

    def level(node, stop):
        return mean_over(time, data[node], stop - GUARD_S - AVERAGE_S, stop - GUARD_S)

    worst = None
    for number, (start, cause, direction) in enumerate(found):
        if cause not in WEIGHTS or direction < 0:
            continue
        if number + 1 >= len(found) or found[number + 1][1] not in WEIGHTS:
            raise MeasurementError(f"edge of {cause} at {start * 1e6:.3f} us: no falling data edge after it")
        for node in CELL_NODES:
            on = level(node, stops[number])
            off = 0.5 * (level(node, start) + level(node, stops[number + 1]))
            move = on - off
            if worst is None or abs(move) > abs(worst):
                worst = move
    if worst is None:
        raise MeasurementError("no rising data edge to read a cell node at")
    return worst


def judge(data):
    found, half = events(data)
    held_states = states(data, found, half)
    held = references(held_states)
    ratio = held["hi"] / held["lo"]
    time = data["time"]

    result = {"missed_states": 0, "level_misses": 0, "latch_misses": 0, "vcasr_misses": 0,
              "worst_error_lsb": 0.0, "fs_ratio": ratio, "range_to_lo_error_lsb": None,
              "range_to_hi_error_lsb": None, "missed": []}

    # each state against the same run's held-code line
    for state in held_states:
        lsb = held[state["range"]] / HELD_CODE
        error = state["current"] / lsb - state["code"]
        level_miss = abs(error) > BAND_LSB
        vcasr_miss = False
        if state["cause"] == "v(range)":
            key = f"range_to_{state['range']}_error_lsb"
            result[key] = max(result[key] or 0.0, abs(error))
            if state["range"] == "hi":
                target = value_at(time, data["v(xdut.vcasr0)"], state["judged"])
            else:
                target = value_at(time, data["v(avdd)"], state["judged"])
            vcasr_miss = abs(value_at(time, data["v(xdut.vcasr)"], state["judged"]) - target) > VCASR_BAND_V
        result["worst_error_lsb"] = max(result["worst_error_lsb"], abs(error))
        result["level_misses"] += int(level_miss)
        result["vcasr_misses"] += int(vcasr_miss)
        result["latch_misses"] += len(state["latches"])
        if level_miss or vcasr_miss or state["latches"]:
            result["missed_states"] += 1
            result["missed"].append((state, error))
    for key in ("range_to_lo_error_lsb", "range_to_hi_error_lsb"):
        if result[key] is None:
            raise MeasurementError(f"no RANGE edge for {key}")

    # a range that did not change, or an output that the held code never reached, shows here
    result["nominal_misses"] = sum(int(abs(held[level] / (HELD_CODE * LSB_A[level]) - 1) > NOMINAL_BAND)
                                   for level in ("hi", "lo"))
    result["ratio_misses"] = int(not RATIO_WINDOW[0] < ratio < RATIO_WINDOW[1])
    result["flip_misses"] = result["missed_states"] + result["nominal_misses"] + result["ratio_misses"]
    result["held_hi_ua"] = held["hi"] * 1e6
    result["held_lo_ua"] = held["lo"] * 1e6
    result["edges"] = len(found)
    result["cell_move_mv"] = cell_move(data, found) * 1e3
    return result


def measure(folder):
    data = read(os.path.join(folder, "crossing.txt"), COLUMNS, min_rows=100)
    result = judge(data)
    for state, error in result["missed"]:
        cause = state["cause"] or "supply ramp"
        print(f"# missed: {cause} edge at {(state['start'] or 0) * 1e6:.3f} us, code {state['code']} "
              f"{state['range']}, error {error:+.3f} LSB, latches off their rails: {state['latches'] or 'none'}")
    for name in ("held_hi_ua", "held_lo_ua", "fs_ratio", "worst_error_lsb", "range_to_lo_error_lsb",
                 "range_to_hi_error_lsb", "cell_move_mv"):
        emit(name, result[name])
    for name in ("edges", "level_misses", "latch_misses", "vcasr_misses", "nominal_misses", "ratio_misses",
                 "flip_misses"):
        print(f"{name} = {result[name]}")


if __name__ == "__main__":
    main_wrapper(measure)
