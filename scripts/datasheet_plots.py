#!/usr/bin/env python3
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from alodac_meas import glitch, linearity, range_change, settle
from alodac_meas.edges import crossings
from alodac_meas.wrdata import MeasurementError, read

LOAD_OHM = 1800.0
SIZE_INCHES = (6.4, 3.3)
DPI = 100
COLOURS = {"hi": "#1f4e9c", "lo": "#c0392b"}
RANGE_NAMES = {"hi": "1.0 mA range", "lo": "200 uA range"}


# RUNS
def run_folder(root, bench, corner="tt", sample=None):
    name = f"{corner}_sample_{sample}" if sample else corner
    folder = Path(root) / bench / "spec" / bench / name
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run; make plots runs the benches first")
    return folder


def run_commit(root, bench):
    path = Path(root) / f"{bench}.commit"
    if not path.is_file():
        raise MeasurementError(f"{path}: the commit of the {bench} run is not recorded")
    return path.read_text().strip()


def save(figure, path):
    """Write a small palette PNG, since the plots have few colours."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=32, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    return path.stat().st_size


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555")


# SUPPLY MESH
def finish(figure, label, path):
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, path)


def waveform(folder, name):
    data = read(str(Path(folder) / name), ["time", "v(t0)", "v(range)", "v(loadp)"], min_rows=100)
    return data["time"], data["v(t0)"], data["v(range)"], data["v(loadp)"]


def plain_axis(axis, xlabel, xlim):
    axis.set_xlim(*xlim)
    axis.set_xlabel(xlabel)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)


def mesh_resistors(path):
    """Resistors of the mesh netlist as (name, node, node, ohms) at rail=1; the well tie is left out."""
    resistors = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"x(\w+) (\w+) (\w+) Rparasitic R=\{?([0-9.eE+-]+)", line)
        if match and "WELL" not in (match.group(2), match.group(3)):
            resistors.append((match.group(1), match.group(2), match.group(3), float(match.group(4))))
    if not resistors:
        raise MeasurementError(f"{path}: no Rparasitic in the mesh")
    return resistors


def mesh_drops(resistors, pieces=16, current=1e-3, feed_scale=1.0):
    """Drop from AVDD to each column piece, full scale spread evenly, by nodal analysis.

    feed_scale multiplies the feed at the level above, which is every resistor but the halves
    of the column straps (ht, hb), so the TopVia2 onto the strap ends count with the feed.
    """
    nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)} - {"AVDD"})
    index = {node: number for number, node in enumerate(nodes)}
    missing = [f"AVDD{k}" for k in range(pieces) if f"AVDD{k}" not in index]
    if missing:
        raise MeasurementError(f"the mesh has no piece {', '.join(missing)}")
    conductance = np.zeros((len(nodes), len(nodes)))
    for name, a, b, ohms in resistors:
        strap = name.startswith(("ht", "hb"))
        g = 1.0 / (ohms * (1.0 if strap else feed_scale))
        for x, y in ((a, b), (b, a)):
            if x != "AVDD":
                conductance[index[x], index[x]] += g
                if y != "AVDD":
                    conductance[index[x], index[y]] -= g
    drawn = np.zeros(len(nodes))
    for k in range(pieces):
        drawn[index[f"AVDD{k}"]] = current / pieces
    return np.linalg.solve(conductance, drawn)[[index[f"AVDD{k}"] for k in range(pieces)]]


# LINEARITY
def plot_linearity(folder, label, path):
    figure, (axis_inl, axis_dnl) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    worst = {}
    # the 200 uA range first, so the smaller 1.0 mA trace stays visible on top
    for tag in ("lo", "hi"):
        inl, dnl, lsb, _ = linearity.measure_range(str(folder), tag)
        worst[tag] = (linearity.worst(inl), linearity.worst(dnl), lsb)
        axis_inl.plot(np.arange(linearity.CODES), inl, color=COLOURS[tag], lw=0.9, label=RANGE_NAMES[tag])
        axis_dnl.plot(np.arange(1, linearity.CODES), dnl, color=COLOURS[tag], lw=0.9, label=RANGE_NAMES[tag])
    for axis, name, limit in ((axis_inl, "INL (LSB)", 1.0), (axis_dnl, "DNL (LSB)", 0.5)):
        axis.axhline(limit, color="#888888", lw=0.6, ls="--")
        axis.axhline(-limit, color="#888888", lw=0.6, ls="--")
        plain_axis(axis, "code", (0, 255))
        axis.set_xticks([0, 64, 128, 192, 255])
        axis.set_ylabel(name)
    axis_inl.legend(fontsize=7, loc="lower left", reverse=True)
    return finish(figure, label, path), worst


# FULL-SCALE STEP
def plot_settle(folder, label, path):
    time, code, range_pin, output = waveform(folder, "settle.txt")
    results = settle.settle_times(time, code, range_pin, output)

    figure, (axis_step, axis_error) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    for when, direction in crossings(time, code, 0.5 * np.max(code)):
        tag = "hi" if np.interp(when, time, range_pin) > 0.5 * np.max(range_pin) else "lo"
        way = "rise" if direction > 0 else "fall"
        stop = min(when + settle.PERIOD_S, time[-1])
        window = (time >= when - 50e-9) & (time <= stop)
        shifted = (time[window] - when) * 1e9
        final = settle.mean_over(time, output, stop - settle.AVERAGE_S, stop)
        lsb = results[(tag, way)][1] / 255
        style = "-" if way == "rise" else ":"
        axis_step.plot(shifted, output[window] / LOAD_OHM * 1e3, style, color=COLOURS[tag], lw=1.0)
        axis_error.plot(shifted, (output[window] - final) / lsb, style, color=COLOURS[tag], lw=1.0,
                        label=f"{RANGE_NAMES[tag]} {way}, {results[(tag, way)][0] * 1e9:.0f} ns")
    axis_step.set_ylabel("IOUTP (mA)")
    axis_error.set_ylabel("error (LSB)")
    axis_error.set_ylim(-3, 3)
    for limit in (0.5, -0.5):
        axis_error.axhline(limit, color="#888888", lw=0.6, ls="--")
    for axis in (axis_step, axis_error):
        axis.axvline(250, color="#888888", lw=0.6, ls="--")
        plain_axis(axis, "time after the code edge (ns)", (-50, 500))
    axis_error.legend(fontsize=6, loc="upper right")
    return finish(figure, label, path), results


# GLITCH
def plot_glitch(folder, label, path):
    """IOUTP at 127 to 128 and back against the single-pole step that the glitch area is taken from."""
    names = [f"gp{n}" for n in glitch.DRIVERS] + [f"gn{n}" for n in glitch.DRIVERS]
    data = read(str(Path(folder) / "glitch.txt"), ["time", "v(clk)", "v(loadp)", "cell15"] + names, min_rows=100)
    time, clock, output = data["time"], data["v(clk)"], data["v(loadp)"]
    gates = {n: (data[f"gp{n}"], data[f"gn{n}"]) for n in glitch.DRIVERS}
    results = glitch.transitions(time, clock, output, gates)
    rising = [when for when, direction in crossings(time, clock, 0.5 * np.max(clock)) if direction > 0]

    figure, axes = plt.subplots(1, 2, figsize=SIZE_INCHES, sharey=True)
    for axis, change in zip(axes, [(127, 128), (128, 127)]):
        number = [index for index, code in enumerate(glitch.CODES)
                  if code == change[1] and index > 0 and glitch.CODES[index - 1] == change[0]][0]
        edge, following = rising[number], rising[number + 1]
        grid = np.linspace(edge - 5e-9, edge + 100e-9, 2001)
        before = glitch.mean_over(time, output, edge - glitch.AVERAGE_S, edge)
        after = glitch.mean_over(time, output, following - glitch.AVERAGE_S, following)
        # the crossing that the area is taken from, as the glitch bench finds it
        found = glitch.switch_crossings(time, gates, edge, following)
        crossing = float(np.mean([when for when, _ in found.values()]))
        ideal = glitch.single_pole(grid, before, after, crossing)
        shifted = (grid - edge) * 1e9
        axis.plot(shifted, (np.interp(grid, time, output) - before) * 1e3, color=COLOURS["hi"], lw=1.0, label="IOUTP")
        axis.plot(shifted, (ideal - before) * 1e3, color="#888888", lw=0.8, ls="--", label="single-pole step")
        area, skew = results[change]
        axis.set_title(f"{change[0]} to {change[1]}: {area * 1e12:.1f} pVs, skew {skew * 1e12:.0f} ps", fontsize=8)
        plain_axis(axis, "time after the clock edge (ns)", (-5, 100))
    axes[0].set_ylabel("IOUTP less its level before (mV)")
    axes[0].legend(fontsize=6, loc="lower right")
    return finish(figure, label, path), results


# RANGE CHANGE
def plot_range_change(folder, label, path):
    time, code, range_pin, output = waveform(folder, "range_change.txt")
    results, levels = range_change.recovery_times(time, code, range_pin, output)

    # undershoot after RANGE falls and overshoot after it rises
    extremes = {}
    edges = [edge for edge in crossings(time, range_pin, 0.5 * np.max(range_pin)) if edge[0] > 2e-6]
    for number, (when, direction) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        span = output[(time > when) & (time < stop)]
        extremes["hi" if direction > 0 else "lo"] = np.max(span) if direction > 0 else np.min(span)

    figure, (axis_pin, axis_out) = plt.subplots(2, 1, figsize=(SIZE_INCHES[0], 3.8), sharex=True,
                                                gridspec_kw={"height_ratios": [1, 3]})
    shown = time >= 2.5e-6
    axis_pin.plot(time[shown] * 1e6, range_pin[shown], color="#333333", lw=1.0)
    axis_pin.set_ylabel("RANGE (V)", fontsize=8)
    axis_out.plot(time[shown] * 1e6, output[shown] / LOAD_OHM * 1e6, color=COLOURS["hi"], lw=1.0)
    axis_out.set_ylabel("IOUTP (uA)")
    axis_out.set_xlabel("time (us)")
    axis_out.text(0.28, 0.55, f"to 200 uA: {results['lo'] * 1e6:.2f} us", transform=axis_out.transAxes, fontsize=8)
    axis_out.text(0.62, 0.3, f"to 1.0 mA: {results['hi'] * 1e6:.2f} us", transform=axis_out.transAxes, fontsize=8)
    for axis in (axis_pin, axis_out):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    return finish(figure, label, path), results, levels, extremes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the signoff sim runs and their .commit files")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--mesh", default="circuits/alodac_array_mesh.sp", help="the array's supply mesh netlist")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the linearity run")
    args = parser.parse_args()
    out = Path(args.out)

    try:
        resistors = mesh_resistors(args.mesh)
        for scale in (1, 2, 3, 4, 5):
            drops = mesh_drops(resistors, feed_scale=scale)
            print(f"mesh, feed x{scale}: worst drop {drops.max() * 1e3:.4f} mV at 1 mA, column {int(np.argmax(drops))}")
        print(f"mesh, drawn straps alone (feed and its vias shorted): worst drop {mesh_drops(resistors, feed_scale=1e-9).max() * 1e3:.4f} mV at 1 mA")

        folder = run_folder(args.runs, "linearity", sample=args.sample)
        label = f"signoff sim linearity, tt, sample {args.sample}, extracted array, commit {run_commit(args.runs, 'linearity')}"
        size, worst = plot_linearity(folder, label, out / "datasheet_linearity.png")
        print(f"datasheet_linearity.png {size} bytes ({label})")
        for tag, (inl, dnl, lsb) in worst.items():
            print(f"  {tag}: INL {inl:.3f} LSB, DNL {dnl:.3f} LSB, LSB {lsb * 1e6:.4f} uA")

        folder = run_folder(args.runs, "settle")
        label = f"signoff sim settle, tt, extracted array, commit {run_commit(args.runs, 'settle')}"
        size, results = plot_settle(folder, label, out / "datasheet_settle.png")
        print(f"datasheet_settle.png {size} bytes ({label})")
        for (tag, way), (seconds, step) in sorted(results.items()):
            print(f"  {tag} {way}: {seconds * 1e9:.1f} ns, step {step:.4f} V")

        folder = run_folder(args.runs, "glitch")
        label = f"signoff sim glitch, tt, extracted array, commit {run_commit(args.runs, 'glitch')}"
        size, results = plot_glitch(folder, label, out / "datasheet_glitch.png")
        print(f"datasheet_glitch.png {size} bytes ({label})")
        for (before, after), (area, skew) in results.items():
            print(f"  {before} to {after}: {area * 1e12:.2f} pVs, skew {skew * 1e12:.1f} ps")

        folder = run_folder(args.runs, "range_change")
        label = f"signoff sim range_change, tt, extracted array, commit {run_commit(args.runs, 'range_change')}"
        size, results, levels, extremes = plot_range_change(folder, label, out / "datasheet_range.png")
        print(f"datasheet_range.png {size} bytes ({label})")
        for tag in ("lo", "hi"):
            print(f"  to {tag}: {results[tag] * 1e6:.3f} us, level {levels[tag] / LOAD_OHM * 1e6:.2f} uA, "
                  f"{'least' if tag == 'lo' else 'peak'} {extremes[tag] / LOAD_OHM * 1e6:.1f} uA")
    except MeasurementError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
