import argparse
import math
import sys

import klayout.db as db

# KIT LAYERS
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
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: can't read: {error}") from None
    if not layout.has_cell(top_name):
        raise LayoutError(f"{path}: no cell {top_name}")
    return layout, layout.cell(top_name)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disk(radius):
    # Inscribed and truncated toward the centre, so the reach drawn with it is never above the radius.
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       int(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


# LU.B
def latchup_b(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)

    # nSD block is taken out of N+ as the kit's own deck does
    nplus = activ - psd - shapes(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0, 0

    reach = ties.minkowski_sum(disk(to_dbu(layout, LUB_REACH_UM))).merged()
    uncovered = nplus - reach
    return nplus.count(), nplus.interacting(uncovered).count()


# WIDE-METAL SPACING
def wide_space(layout, top, layer, width, run, space):
    metal = shapes(layout, top, layer)

    # opening by half the width keeps only what is strictly wider than width
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, 0

    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
        to_dbu(layout, run) + 1, None)
    return wide.count(), pairs.count()


def measure(path, top_name, out=sys.stdout):
    layout, top = load(path, top_name)

    areas, violations = latchup_b(layout, top)
    print(f"lub_n_areas = {areas}", file=out)
    print(f"lub_violations = {violations}", file=out)
    if areas == 0:
        print("LU.b has nothing to measure: no N+ area outside an n-well", file=out)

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
    parser.add_argument("top", help="top cell")
    arguments = parser.parse_args(argv)
    try:
        latchup, spacing = measure(arguments.gds, arguments.top)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 2
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
