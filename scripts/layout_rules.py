import argparse
import math
import sys

import klayout.db as db

# LAYERS
# GDS layer and datatype of the kit's drawing layers, as in its KLayout layer properties
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
}
TOPMETAL2 = (134, 0)

# RULES
LUB_REACH_UM = 20.0
DISK_SIDES = 64

# name, layer, line wider than (um), parallel run above (um), least space (um)
WIDE_SPACE_RULES = (
    [("m1", METAL["m1"], 0.3, 1.0, 0.22)]
    + [(name, METAL[name], 0.39, 1.0, 0.24) for name in ("m2", "m3", "m4", "m5")]
    + [(f"{name}_10um", METAL[name], 10.0, 10.0, 0.6) for name in METAL]
    + [("tm2", TOPMETAL2, 5.0, 50.0, 5.0)]
)


class LayoutError(Exception):
    """A layout that can't be measured."""


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: can't read: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path}: no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disk(radius):
    """Polygon inscribed in a circle, so a reach taken with it never exceeds the radius."""
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / DISK_SIDES))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / DISK_SIDES))))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


# LU.B
def latchup_b(layout, top):
    """N+ areas outside an n-well that have any part farther than 20 um from a substrate tie."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    blocked = shapes(layout, top, NSD_BLOCK)

    nplus = (activ - psd - blocked - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    areas = nplus.count()
    if areas == 0:
        return 0, 0

    reach = db.Region()
    # each tie grown by a 20 um disk, Minkowski sum polygon by polygon
    for polygon in ties.each():
        reach += db.Region(polygon).minkowski_sum(disk(to_dbu(layout, LUB_REACH_UM)))
    uncovered = nplus - reach.merged()
    return areas, nplus.interacting(uncovered).count()


# WIDE-METAL SPACING
def wide_space(layout, top, layer, width, run, space):
    """Wide parts of a layer and the places where other metal comes closer than space to them."""
    metal = shapes(layout, top, layer)
    half = to_dbu(layout, width / 2)
    # opening by half the width keeps only what is strictly wider than width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, 0
    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
        to_dbu(layout, run) + 1, None)
    return wide.count(), pairs.count()


def measure(path, top_name=None, out=sys.stdout):
    layout, top = load(path, top_name)

    areas, violations = latchup_b(layout, top)
    print(f"lub_areas_checked = {areas}", file=out)
    print(f"lub_violations = {violations}", file=out)
    if areas == 0:
        print("note: no N+ area outside an n-well, so LU.b has nothing to measure", file=out)

    total = 0
    for name, layer, width, run, space in WIDE_SPACE_RULES:
        lines, pairs = wide_space(layout, top, layer, width, run, space)
        print(f"wide_lines_{name} = {lines}", file=out)
        print(f"wide_space_violations_{name} = {pairs}", file=out)
        total += pairs
    print(f"wide_space_violations = {total}", file=out)
    return violations, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    arguments = parser.parse_args(argv)
    try:
        measure(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"layout rules failed: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
