import os

import numpy as np

from .edges import crossings, mean_over
from .wrdata import MeasurementError, emit, main_wrapper, read

LOAD_TAU_S = 1800.0 * 10e-12   # the bench load, 1.8 kOhm with 10 pF
WINDOW_S = 250e-9              # area is taken over half a 2 MS/s period
AVERAGE_S = 20e-9
MSB = "7"                      # T7 turns on at 127 to 128
LSBS = ["15", "16", "17", "18"]  # B0 to B3 turn off


def switch_crossings(time, gates, start, stop):
    """Time at which each switch pair changes over between start and stop, with its direction.

    The gates cross low, so both can sit near VSS together; each gate's own pass through
    half of its swing is used instead, and the pair's time is the mean of the two.
    """
    found = {}
    for name, (positive, negative) in gates.items():
        level = 0.5 * max(np.max(positive), np.max(negative))
        events = []
        for gate in (positive, negative):
            events.append([(when, direction) for when, direction in crossings(time, gate, level) if start <= when <= stop])
        if len(events[0]) != 1 or len(events[1]) != 1 or events[0][0][1] == events[1][0][1]:
            raise MeasurementError(f"switch {name}: gates did not change over once after the clock edge at {start * 1e9:.1f} ns")
        found[name] = (0.5 * (events[0][0][0] + events[1][0][0]), events[0][0][1])
    return found


def area(time, output, edge, crossing, stop):
    """Area in V*s between the output and a single-pole step at the mean switch crossing."""
    before = mean_over(time, output, edge - AVERAGE_S, edge)
    after = mean_over(time, output, stop - AVERAGE_S, stop)
    grid = np.linspace(edge, edge + WINDOW_S, 5001)
    ideal = before + (after - before) * np.where(grid > crossing, 1 - np.exp(-(grid - crossing) / LOAD_TAU_S), 0.0)
    deviation = np.abs(np.interp(grid, time, output) - ideal)
    return float(np.sum((deviation[1:] + deviation[:-1]) / 2 * np.diff(grid)))


def transitions(time, clock, output, gates):
    """Glitch area and switch skew of every code change, keyed by 'up' (127 to 128) or 'down'."""
    half = 0.5 * np.max(clock)
    rising = [when for when, direction in crossings(time, clock, half) if direction > 0]
    results = {"up": [], "down": []}
    msb_level = 0.5 * np.max(gates[MSB][0])
    msb_changes = [when for when, _ in crossings(time, gates[MSB][0], msb_level)]
    for edge, following in zip(rising, rising[1:] + [time[-1]]):
        if not any(edge <= when <= following for when in msb_changes):
            continue
        found = switch_crossings(time, gates, edge, following)
        way = "up" if found[MSB][1] < 0 else "down"
        if any(found[name][1] == found[MSB][1] for name in LSBS):
            raise MeasurementError(f"at {edge * 1e9:.1f} ns an LSB switch moved with the MSB")
        times = [when for when, _ in found.values()]
        skew = max(times) - min(times)
        results[way].append((area(time, output, edge, float(np.mean(times)), following), skew))
    if not results["up"] or not results["down"]:
        raise MeasurementError("no 127 to 128 and 128 to 127 transition seen")
    return results


def measure(folder):
    names = [f"gp{n}" for n in [MSB] + LSBS] + [f"gn{n}" for n in [MSB] + LSBS]
    data = read(os.path.join(folder, "glitch.txt"), ["time", "v(clk)", "v(loadp)"] + names, min_rows=100)
    gates = {n: (data[f"gp{n}"], data[f"gn{n}"]) for n in [MSB] + LSBS}
    results = transitions(data["time"], data["v(clk)"], data["v(loadp)"], gates)
    emit("glitch_area_pvs", max(a for a, _ in results["up"]) * 1e12)
    emit("glitch_down_area_pvs", max(a for a, _ in results["down"]) * 1e12)
    emit("skew_ps", max(s for _, s in results["up"]) * 1e12)
    emit("skew_down_ps", max(s for _, s in results["down"]) * 1e12)


if __name__ == "__main__":
    main_wrapper(measure)
