import os

import numpy as np

from .edges import crossings, last_outside, value_at
from .sequence import CLOCK_PERIOD_S, function_sequence
from .wrdata import MeasurementError, emit, main_wrapper, read

LOAD_OHM = 1800.0
SAMPLE_BEFORE_S = 2e-9      # a code is read just before the next clock or RANGE edge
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


def judge(time, clock, bits, range_pin, output, expected=None):
    """Full scales, recovery times and the count of codes off their endpoint line."""
    samples = sample_codes(time, clock, bits, range_pin)
    if len(samples) < 2:
        raise MeasurementError("fewer than two clock edges")
    if expected is not None:
        seen = [(level, code) for _, level, code in samples]
        if seen != expected:
            raise MeasurementError(f"the bench applied {len(seen)} codes that differ from its sequence of {len(expected)}")

    # the last period ends with the record, which must hold all of it
    end = samples[-1][0] + CLOCK_PERIOD_S
    if time[-1] < end - 1e-9:
        raise MeasurementError(f"the record ends {(end - time[-1]) * 1e9:.0f} ns before the last period does")

    # RANGE rises with the supply when it starts high, so edges before the first clock are not range changes
    half = 0.5 * np.max(clock)
    range_edges = [when for when, _ in crossings(time, range_pin, half) if when > samples[0][0]]

    # settled value of each period, read before the next clock edge or before a RANGE edge inside it
    periods = []
    for (start, level, code), next_start in zip(samples, [sample[0] for sample in samples[1:]] + [end]):
        inside = [edge for edge in range_edges if start < edge < next_start]
        if len(inside) > 1:
            raise MeasurementError(f"two RANGE edges between the clock edges at {start * 1e6:.2f} and {next_start * 1e6:.2f} us")
        stop = inside[0] if inside else next_start
        settled = value_at(time, output, stop - SAMPLE_BEFORE_S) / LOAD_OHM
        earlier = value_at(time, output, stop - SAMPLE_BEFORE_S - STEADY_S) / LOAD_OHM
        periods.append({"start": start, "stop": stop, "next": next_start, "level": level, "code": code,
                        "current": settled, "moved": abs(settled - earlier), "range_edge": inside[0] if inside else None})
    if sum(1 for p in periods if p["range_edge"] is not None) != len(range_edges):
        raise MeasurementError("a RANGE edge lies outside the clocked periods")

    lines = {}
    for level in (0, 1):
        judged = [p for p in periods if p["level"] == level]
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
        low, _, lsb = lines[p["level"]]
        error = (p["current"] - low) / lsb - p["code"]
        worst = max(worst, abs(error))
        if abs(error) > 0.5 or p["moved"] > 0.25 * lsb or (range_missed and p["level"] == 0):
            errors += 1

    # recovery at the held code, judged against the settled value of the first period after the wait
    recovery = {}
    for number, p in enumerate(periods):
        edge = p["range_edge"]
        if edge is None:
            continue
        after = periods[number + 1] if number + 1 < len(periods) else None
        level = 1 if value_at(time, range_pin, edge + 1e-9) > half else 0
        if after is None or after["code"] != p["code"] or after["level"] != level:
            raise MeasurementError(f"the code moved across the RANGE edge at {edge * 1e6:.2f} us")
        final = after["current"] * LOAD_OHM
        lsb_volts = lines[level][2] * LOAD_OHM
        seconds = last_outside(time, output, edge, after["stop"] - SAMPLE_BEFORE_S, final, 0.5 * lsb_volts)
        # codes count again once the clock restarts, so the output must have recovered by then
        if seconds > p["next"] - edge:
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
        "codes_judged": len(periods),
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
