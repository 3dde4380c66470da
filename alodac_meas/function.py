import os

import numpy as np

from .edges import crossings, last_outside, value_at
from .sequence import CLOCK_PERIOD_S, RANGE_WAIT_PERIODS, function_sequence
from .wrdata import MeasurementError, emit, main_wrapper, read

LOAD_OHM = 1800.0
SAMPLE_BEFORE_S = 2e-9      # a code is read just before the next rising clock edge
STEADY_S = 50e-9            # and must not have moved by a quarter LSB in the 50 ns before
BITS = [f"v(d{bit})" for bit in range(8)]
RATIO_WINDOW = (4.5, 5.5)   # full-scale ratio that shows both ranges were reached


def sample_codes(time, clock, bits, range_pin):
    """Code captured at each rising clock edge, the range, and the edge time."""
    half = 0.5 * np.max(clock)
    rising = [when for when, direction in crossings(time, clock, half) if direction > 0]
    samples = []
    for when in rising:
        code = 0
        for weight, bit in enumerate(bits):
            if value_at(time, bit, when - 1e-9) > half:
                code += 1 << weight
        level = 1 if value_at(time, range_pin, when) > half else 0
        samples.append((when, level, code))
    return samples


def judge(time, clock, bits, range_pin, output, expected=None, wait=RANGE_WAIT_PERIODS * CLOCK_PERIOD_S):
    """Full scales, recovery times and the count of codes off their endpoint line."""
    samples = sample_codes(time, clock, bits, range_pin)
    if len(samples) < 2:
        raise MeasurementError("fewer than two clock edges")
    if expected is not None:
        seen = [(level, code) for _, level, code in samples[:-1]]
        if seen[:len(expected)] != expected:
            raise MeasurementError(f"the bench applied {len(seen)} codes that differ from its sequence of {len(expected)}")

    # RANGE rises with the supply when it starts high, so edges before the first clock are not range changes
    half = 0.5 * np.max(clock)
    range_edges = [when for when, _ in crossings(time, range_pin, half) if when > samples[0][0]]

    # settled value of each period, read before the next edge
    periods = []
    for (start, level, code), (stop, _, _) in zip(samples, samples[1:]):
        settled = value_at(time, output, stop - SAMPLE_BEFORE_S) / LOAD_OHM
        earlier = value_at(time, output, stop - SAMPLE_BEFORE_S - STEADY_S) / LOAD_OHM
        # a period is not judged while the bench waits out a RANGE edge
        waiting = any(start - wait < edge < stop for edge in range_edges)
        periods.append({"start": start, "stop": stop, "level": level, "code": code, "current": settled,
                        "moved": abs(settled - earlier), "waiting": waiting})

    lines = {}
    for level in (0, 1):
        judged = [p for p in periods if p["level"] == level and not p["waiting"]]
        zero = [p["current"] for p in judged if p["code"] == 0]
        full = [p["current"] for p in judged if p["code"] == 255]
        if not zero or not full:
            raise MeasurementError(f"range {'high' if level else 'low'} lacks code 0 or 255")
        low, high = float(np.mean(zero)), float(np.mean(full))
        if not high > low:
            raise MeasurementError(f"range {'high' if level else 'low'}: code 255 is not above code 0")
        lines[level] = (low, high, (high - low) / 255)

    # a range that did not change is a code not reached, whatever its line says
    ratio = lines[1][1] / lines[0][1]
    range_missed = not RATIO_WINDOW[0] < ratio < RATIO_WINDOW[1]

    errors = 0
    worst = 0.0
    for p in periods:
        if p["waiting"]:
            continue
        low, _, lsb = lines[p["level"]]
        error = (p["current"] - low) / lsb - p["code"]
        worst = max(worst, abs(error))
        if abs(error) > 0.5 or p["moved"] > 0.25 * lsb or (range_missed and p["level"] == 0):
            errors += 1

    recovery = {}
    for edge in range_edges:
        level = 1 if value_at(time, range_pin, edge + 1e-9) > half else 0
        held = [p["code"] for p in periods if p["waiting"] and p["start"] > edge]
        after = [p for p in periods if not p["waiting"] and p["start"] > edge]
        if not after or len(set(held + [after[0]["code"]])) > 1:
            raise MeasurementError(f"the code moved during the wait after the RANGE edge at {edge * 1e6:.2f} us")
        # recovery is judged against the first settled period after the wait
        final = after[0]["current"] * LOAD_OHM
        lsb_volts = lines[level][2] * LOAD_OHM
        seconds = last_outside(time, output, edge, after[0]["stop"] - SAMPLE_BEFORE_S, final, 0.5 * lsb_volts)
        if seconds > wait:
            errors += 1
        recovery.setdefault(level, []).append(seconds)
    if set(recovery) != {0, 1}:
        raise MeasurementError("the run lacks a RANGE edge in each direction")

    return {
        "fs_hi_ua": lines[1][1] * 1e6,
        "fs_lo_ua": lines[0][1] * 1e6,
        "code_errors": errors,
        "worst_code_lsb": worst,
        "recovery_to_lo_us": max(recovery[0]) * 1e6,
        "recovery_to_hi_us": max(recovery[1]) * 1e6,
        "codes_judged": sum(1 for p in periods if not p["waiting"]),
    }


def measure(folder):
    columns = ["time", "v(clk)", "v(range)", "v(loadp)"] + BITS
    data = read(os.path.join(folder, "function.txt"), columns, min_rows=100)
    result = judge(data["time"], data["v(clk)"], [data[bit] for bit in BITS], data["v(range)"],
                   data["v(loadp)"], expected=function_sequence())
    for name, value in result.items():
        emit(name, value)


if __name__ == "__main__":
    main_wrapper(measure)
