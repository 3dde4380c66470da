#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

MODULE = "alodac_decoder"
PORTS = (["CLK", "RST_N"] + [f"D{i}" for i in range(8)]
         + [f"T{i}" for i in range(15)] + [f"B{i}" for i in range(4)])
POWER = {"VDD": "DVDD", "VSS": "VSS"}
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    """Return {cell: (pins, text)} for every .subckt in the kit's SPICE file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"can't read kit SPICE {path}: {error}")

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current[0]}")
            current = (words[1], words[2:], [line])
        elif current is not None:
            current[2].append(line)
            if words and words[0].lower() == ".ends":
                cells[current[0]] = (current[1], "\n".join(current[2]))
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_module(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"can't read netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    try:
        return design["modules"][MODULE]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} holds no module {MODULE}")


def port_nets(module):
    """Map each port bit to its SPICE node (D[3] -> D3) and check the port list."""
    names = {}
    found = []
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {node} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net")
            names[bit] = node
            found.append(node)
    if sorted(found) != sorted(PORTS):
        raise NetlistError(f"module ports {sorted(found)} differ from {sorted(PORTS)}")
    return names


def build(module, kit_cells):
    nets = port_nets(module)
    internal = {}

    def node(bit, where):
        if bit in ("x", "z"):
            raise NetlistError(f"{where} is connected to undriven '{bit}'")
        if bit in TIE_CELLS:
            return f"tie{bit}"
        if not isinstance(bit, int):
            raise NetlistError(f"{where} has a garbled connection {bit!r}")
        if bit in nets:
            return nets[bit]
        return internal.setdefault(bit, f"n{len(internal)}")

    lines = []
    used = set()
    constants = set()
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError("the module holds no cells")

    for number, (name, cell) in enumerate(cells.items()):
        kind = cell.get("type")
        if kind not in kit_cells:
            raise NetlistError(f"cell {name} has type {kind!r}, which is not in the kit's SPICE")
        pins = kit_cells[kind][0]
        connections = cell.get("connections", {})
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {name} ({kind}) has pins {sorted(extra)} unknown to the kit")
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if bits is None or bits == []:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) has {len(bits)} bits")
            if bits[0] in TIE_CELLS:
                constants.add(bits[0])
            nodes.append(node(bits[0], f"pin {pin} of cell {name}"))
        used.add(kind)
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    # Constants on cell pins get tie cells, one each
    for value in sorted(constants):
        kind, pin = TIE_CELLS[value]
        if kind not in kit_cells:
            raise NetlistError(f"tie cell {kind} is missing from the kit's SPICE")
        order = [f"tie{value}" if p == pin else POWER.get(p) for p in kit_cells[kind][0]]
        if None in order:
            raise NetlistError(f"tie cell {kind} has unexpected pins {kit_cells[kind][0]}")
        lines.append(f"xtie{value} {' '.join(order)} {kind}")
        used.add(kind)

    # Port bits driven by nothing or driven only by another port
    driven = set()
    for cell in cells.values():
        directions = cell.get("port_directions", {})
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) == "output":
                driven.update(bits)
    for info in module["ports"].values():
        if info.get("direction") == "output":
            for bit in info["bits"]:
                if bit not in driven:
                    raise NetlistError(f"output {nets[bit]} is driven by no cell")
    return lines, used


def main():
    parser = argparse.ArgumentParser(
        description="Write the decoder gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", default=None,
                        help="kit standard-cell SPICE (default: from PDK_ROOT)")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NetlistError("PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = os.path.join(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    kit_cells = read_kit_cells(kit_spice)
    module = read_module(args.json)
    instances, used = build(module, kit_cells)

    text = [f".subckt {MODULE} {' '.join(PORTS)} DVDD VSS"]
    text += instances
    text.append(f".ends {MODULE}")
    for kind in sorted(used):
        text.append("")
        text.append(kit_cells[kind][1])
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{args.output}: {len(instances)} instances of {len(used)} kit cells")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"decoder_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
