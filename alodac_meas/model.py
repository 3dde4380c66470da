import math
import os
import re
import subprocess
import sys

import numpy as np

from . import probed
from .linearity import CELLS, CODES, built_codes, endpoint_linearity, worst
from .wrdata import MeasurementError, emit, main_wrapper, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWITCH_DECK = os.path.join(ROOT, "benches", "model_switch.sp")
CELLS_DECK = os.path.join(ROOT, "benches", "model_cells.sp")
CORE_DECK = os.path.join(ROOT, "benches", "model_core.sp")
CORE = os.path.join(ROOT, "circuits", "alodac_core.sp")
MODEL_SOURCES = [os.path.join(ROOT, "rtl", "alodac_model.sv"), os.path.join(ROOT, "benches", "model_tb.sv")]
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

RANGES = {"hi": 1, "lo": 0}

# In one mismatch sample the block and the whole core agree to within 0.01 uV, and
# a switch fed from the wrong cell moves VBP by under 2 uV through the mesh. A block
# deck expanded in another order read 4141 ppm and 536 uV apart at tt.
REPLICA_TOLERANCE = 2e-5    # relative
VBP_TOLERANCE_V = 20e-6


# DECKS

def render(template, values):
    """The deck text with every $NAME placeholder replaced; a placeholder left over fails."""
    with open(template) as handle:
        text = handle.read()
    for name in sorted(values, key=len, reverse=True):
        text = text.replace("$" + name, str(values[name]))
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]*", text)))
    if left:
        raise MeasurementError(f"{os.path.basename(template)}: no value for {', '.join(left)}")
    return text


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for name in OSDI:
            handle.write(f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'\n")


def ngspice(folder, name, template, values):
    """Write a deck into the run folder and run it there; a failed run fails."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(render(template, values))
    spiceinit(folder)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice {name}.sp exited with {result.returncode}, see {name}.log")


def base_values(folder):
    values = {"ROOT": ROOT}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key) or os.path.join(folder, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}[key])
        if not os.path.isfile(path):
            raise MeasurementError(f"{key}: no file {path}")
        values[key] = os.path.abspath(path)
    return values


# SWITCH LEVELS AND CELLS

def switch_levels(folder):
    """Cell-node voltage at 0 V and at full-scale out, and the output span, for each range."""
    levels = {}
    for tag in RANGES:
        data = read(os.path.join(folder, f"model_switch_{tag}.txt"), ["v-sweep", "vcell"], min_rows=2)
        span = float(data["v-sweep"][-1] - data["v-sweep"][0])
        if not span > 0:
            raise MeasurementError(f"switch {tag}: output span {span:.4g} V is not positive")
        levels[tag] = (float(data["vcell"][0]), float(data["vcell"][-1]), span)
    return levels


def cell_values(levels):
    """Sweep limits of the held cell voltage for the block deck.

    The step is cut a little short of the span, so that rounding never leaves the
    second point beyond the stop and ngspice with a single point.
    """
    values = {}
    for tag, (zero, full, span) in levels.items():
        zero, full = round(zero, 6), round(full, 6)
        if abs(full - zero) < 1e-6:
            full = zero + 1e-6     # a sweep needs a step; the slope is then nearly zero anyway
        step = math.trunc((full - zero) * (1 - 1e-6) * 1e9) / 1e9
        values[f"VCELL_ZERO_{tag.upper()}"] = f"{zero:.6f}"
        values[f"VCELL_FULL_{tag.upper()}"] = f"{full:.6f}"
        values[f"VCELL_STEP_{tag.upper()}"] = f"{step:.9f}"
    return values


def lambdas(zero, full, span):
    """Relative slope a volt of output from the currents at the two held cell voltages."""
    zero = np.asarray(zero, dtype=float)
    full = np.asarray(full, dtype=float)
    if zero.shape != (CELLS,) or full.shape != (CELLS,):
        raise MeasurementError(f"{zero.size} and {full.size} cell currents, {CELLS} needed")
    if not np.all(zero > 0):
        raise MeasurementError("a cell current is not positive")
    return (full - zero) / (zero * span)


def characterisation(folder, levels):
    """Per range, the cell currents at 0 V out and their lambdas."""
    names = [f"cell{k}" for k in range(CELLS)]
    table = {}
    for tag in RANGES:
        data = read(os.path.join(folder, f"model_cells_{tag}.txt"), names, min_rows=2)
        zero = np.array([data[name][0] for name in names])
        full = np.array([data[name][-1] for name in names])
        table[tag] = (zero, lambdas(zero, full, levels[tag][2]))
    return table


def write_cells(path, table, notes=()):
    with open(path, "w") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        handle.write("# range cell current_a lambda_per_v\n")
        for tag, (current, slope) in table.items():
            for k in range(CELLS):
                handle.write(f"{RANGES[tag]} {k} {current[k]:.9e} {slope[k]:.6e}\n")


# MODEL

def run_model(folder):
    """IOUTP of every code from the model in Icarus, per range; alodac_cells.txt must be in the folder."""
    folder = os.path.abspath(folder)
    binary = os.path.join(folder, "alodac_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + MODEL_SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return parse_model(result.stdout)


def parse_model(text):
    """Model lines 'range code ioutp ioutn voutp' to {tag: IOUTP of codes 0..255}."""
    current = np.full((2, CODES), np.nan)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 5 or not fields[0].isdigit():
            continue
        range_bit, code = int(fields[0]), int(fields[1])
        if range_bit not in (0, 1) or not 0 <= code < CODES:
            raise MeasurementError(f"model line out of range: {line.strip()}")
        try:
            current[range_bit, code] = float(fields[2])
        except ValueError:
            raise MeasurementError(f"model line not a number: {line.strip()}") from None
    if not np.isfinite(current).all():
        raise MeasurementError("the model did not print every code of both ranges")
    return {tag: current[bit] for tag, bit in RANGES.items()}


# TRANSISTORS

def transistor_codes(folder):
    """IOUTP of every code of the whole core per range, built from its cells as the linearity bench does.

    The deck solves no whole-circuit code: the linearity bench checks the sum on the same netlist.
    """
    return {tag: built_codes(os.path.join(folder, f"model_core_{tag}.txt"), {}, tag)[0] for tag in RANGES}


# SAME SAMPLE

def bias(folder, deck, tag):
    data = read(os.path.join(folder, f"model_bias_{deck}_{tag}.txt"), ["replica", "vbp"], min_rows=1)
    return float(data["replica"][0]), float(data["vbp"][0])


def sample_difference(block, core):
    """Relative replica-current and absolute VBP difference between the two decks."""
    (replica_block, vbp_block), (replica_core, vbp_core) = block, core
    if not replica_block > 0 or not replica_core > 0:
        raise MeasurementError("a replica current is not positive")
    return abs(replica_block - replica_core) / replica_core, abs(vbp_block - vbp_core)


def same_sample(differences):
    """Refuse a run whose block and whole core are not one mismatch sample."""
    for tag, (replica, vbp) in differences.items():
        if replica > REPLICA_TOLERANCE or vbp > VBP_TOLERANCE_V:
            raise MeasurementError(
                f"{tag}: block and whole core are not one mismatch sample (replica current {replica * 1e6:.1f} ppm, "
                f"VBP {vbp * 1e6:.1f} uV apart, tolerance {REPLICA_TOLERANCE * 1e6:.0f} ppm and {VBP_TOLERANCE_V * 1e6:.0f} uV)")


# FIGURES

def inl_error(model, transistors):
    """Largest code-by-code |INL_model - INL_transistor| in LSB."""
    inl_model = endpoint_linearity(model)[0]
    inl_transistors = endpoint_linearity(transistors)[0]
    return worst(inl_model - inl_transistors)


def characterise(folder, values):
    """Switch levels and block characterisation of one sample; writes alodac_cells.txt."""
    ngspice(folder, "model_switch", SWITCH_DECK, values)
    levels = switch_levels(folder)
    ngspice(folder, "model_cells", CELLS_DECK, {**values, **cell_values(levels)})
    table = characterisation(folder, levels)
    write_cells(os.path.join(folder, "alodac_cells.txt"), table)
    return levels


def measure(folder):
    values = base_values(folder)
    levels = characterise(folder, values)
    model = run_model(folder)

    # The whole core is rewritten from alodac_core for every run, so that a slip there reaches this deck.
    core = os.path.join(folder, "alodac_core_probed.sp")
    probed.write(CORE, core)
    ngspice(folder, "model_core", CORE_DECK, {**values, "PROBED_CORE": core})

    differences = {tag: sample_difference(bias(folder, "cells", tag), bias(folder, "core", tag)) for tag in RANGES}
    for tag, (replica, vbp) in differences.items():
        emit(f"replica_diff_{tag}_ppm", replica * 1e6)
        emit(f"vbp_diff_{tag}_uv", vbp * 1e6)
        emit(f"cell_swing_{tag}_mv", (levels[tag][1] - levels[tag][0]) * 1e3)
    same_sample(differences)

    transistors = transistor_codes(folder)
    for tag in RANGES:
        emit(f"inl_error_{tag}_lsb", inl_error(model[tag], transistors[tag]))


if __name__ == "__main__":
    main_wrapper(lambda folder: measure(os.path.abspath(folder)))
