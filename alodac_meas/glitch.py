import os

import numpy as np

from .edges import crossings, mean_over
from .wrdata import MeasurementError, emit, main_wrapper, read

LOAD_TAU_S = 1800.0 * 10e-12   # the bench load, 1.8 kOhm with 10 pF
WINDOW_S = 250e-9              # area is taken over half a 2 MS/s period
AVERAGE_S = 20e-9

# the code registered at each rising clock edge of the bench, from code 0 after reset
CODES = [1, 0, 15, 16, 15, 127, 128, 127, 239, 240, 239, 254, 255, 254]
MEASURED = [(0, 1), (1, 0), (15, 16), (16, 15), (127, 128), (128, 127), (239, 240), (240, 239), (254, 255), (255, 254)]

# probed drivers: unary cells T0, T7, T14 and the binary cells B0 to B3
DRIVERS = ["0", "7", "14", "15", "16", "17", "18"]


def moving(before, after):
    """Probed drivers that change over between two codes, each with +1 when it turns on to IOUTP."""
    result = {}
    for name in DRIVERS:
        index = int(name)
        if index < 15:
            was, now = before >> 4 > index, after >> 4 > index
        else:
            was, now = bool(before >> (index - 15) & 1), bool(after >> (index - 15) & 1)
        if was != now:
            result[name] = 1 if now else -1
    return result


def switch_crossings(time, gates, start, stop):
    """Time at which each probed switch pair changes over between start and stop, with its direction.

    The gates cross low, so both can sit near their on level together; each gate's own pass
    through half of its swing is used instead, and the pair's time is the mean of the two.
    The swing runs from the on level to AVDD, both read between start and stop, since the
    on level sits well above VSS. A pair that does not move is left out; one that moves more
    than once is refused.
    """
    found = {}
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasurementError(f"no time points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    for name, (positive, negative) in gates.items():
        level = 0.5 * (max(np.max(positive[window]), np.max(negative[window]))
                       + min(np.min(positive[window]), np.min(negative[window])))
        events = []
        for gate in (positive, negative):
            events.append([(when, direction) for when, direction in crossings(time, gate, level) if start <= when <= stop])
        if not events[0] and not events[1]:
            continue
        if len(events[0]) != 1 or len(events[1]) != 1 or events[0][0][1] == events[1][0][1]:
            raise MeasurementError(f"switch {name}: gates did not change over once after the clock edge at {start * 1e9:.1f} ns")
        # the OUTP gate falls when the switch turns on to IOUTP
        found[name] = (0.5 * (events[0][0][0] + events[1][0][0]), -events[0][0][1])
    return found


def single_pole(grid, before, after, crossing):
    """The load's own step from before to after, starting at the crossing."""
    return before + (after - before) * np.where(grid > crossing, 1 - np.exp(-(grid - crossing) / LOAD_TAU_S), 0.0)


def area(time, output, edge, crossing, stop):
    """Area in V*s between the output and a single-pole step at the mean switch crossing."""
    if edge + WINDOW_S > stop:
        raise MeasurementError(f"clock edge at {edge * 1e9:.1f} ns: next edge or end of record within the {WINDOW_S * 1e9:.0f} ns window")
    before = mean_over(time, output, edge - AVERAGE_S, edge)
    after = mean_over(time, output, stop - AVERAGE_S, stop)
    grid = np.linspace(edge, edge + WINDOW_S, 5001)
    ideal = single_pole(grid, before, after, crossing)
    deviation = np.abs(np.interp(grid, time, output) - ideal)
    return float(np.sum((deviation[1:] + deviation[:-1]) / 2 * np.diff(grid)))


def transitions(time, clock, output, gates):
    """Glitch area and switch skew of each measured code change, keyed by (code before, code after)."""
    half = 0.5 * np.max(clock)
    rising = [when for when, direction in crossings(time, clock, half) if direction > 0]
    if len(rising) < len(CODES):
        raise MeasurementError(f"{len(rising)} rising clock edges, the code sequence needs {len(CODES)}")
    results = {}
    previous = 0
    for edge, following, code in zip(rising, rising[1:] + [time[-1]], CODES):
        change = (previous, code)
        previous = code
        if change not in MEASURED:
            continue
        expected = moving(*change)
        found = switch_crossings(time, gates, edge, following)
        seen = {name: direction for name, (_, direction) in found.items()}
        if seen != expected:
            raise MeasurementError(f"{change[0]} to {change[1]} at {edge * 1e9:.1f} ns: switches moved {seen}, expected {expected}")
        times = [when for when, _ in found.values()]
        results[change] = (area(time, output, edge, float(np.mean(times)), following), max(times) - min(times))
    missing = [f"{before} to {after}" for before, after in MEASURED if (before, after) not in results]
    if missing:
        raise MeasurementError(f"code changes not seen: {', '.join(missing)}")
    return results


def cell_move(time, clock, cell):
    """How far B0's cell node moves when B0 goes from IOUTN to IOUTP at 0 to 1.

    B0 drives IOUTP (near 0 V) from 0 to 1 until 1 to 0, and IOUTN (near 1.8 V) before
    and after. The level on IOUTP is compared with the mean of the two levels on IOUTN, so
    that a bias still drifting from the supply ramp cancels to first order.
    """
    half = 0.5 * np.max(clock)
    rising = [when for when, direction in crossings(time, clock, half) if direction > 0]
    index = CODES.index(1)
    if CODES[index + 1] != 0 or len(rising) < index + 3:
        raise MeasurementError("no clock edges for 0 to 1 and back")
    before, back, after = rising[index], rising[index + 1], rising[index + 2]
    on = mean_over(time, cell, back - AVERAGE_S, back)
    off = 0.5 * (mean_over(time, cell, before - AVERAGE_S, before) + mean_over(time, cell, after - AVERAGE_S, after))
    return on - off


def measure(folder):
    names = [f"gp{n}" for n in DRIVERS] + [f"gn{n}" for n in DRIVERS]
    data = read(os.path.join(folder, "glitch.txt"), ["time", "v(clk)", "v(loadp)", "cell15"] + names, min_rows=100)
    gates = {n: (data[f"gp{n}"], data[f"gn{n}"]) for n in DRIVERS}
    results = transitions(data["time"], data["v(clk)"], data["v(loadp)"], gates)
    emit("cell_move_0_to_1_mv", cell_move(data["time"], data["v(clk)"], data["cell15"]) * 1e3)
    for (before, after), (glitch, _) in results.items():
        emit(f"area_{before}_to_{after}_pvs", glitch * 1e12)
    emit("glitch_area_pvs", results[(127, 128)][0] * 1e12)
    emit("glitch_down_area_pvs", results[(128, 127)][0] * 1e12)
    emit("skew_ps", results[(127, 128)][1] * 1e12)
    emit("skew_down_ps", results[(128, 127)][1] * 1e12)
    emit("worst_area_pvs", max(glitch for glitch, _ in results.values()) * 1e12)


if __name__ == "__main__":
    main_wrapper(measure)
