#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import array_placement as plan  # noqa: E402

# The kit's PCells need its own python folders on the path before pya is imported.
KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)

# PITCHES (nm)
FINGER_PITCH = 4900
ROW_PITCH = 21600
FINGERS_PER_ROW = plan.COLUMNS * plan.FINGERS_PER_UNIT + 2

# ROW FRAME (nm above the row's origin)
TIE_BOTTOM, TIE_TOP = 300, 700
STACK_Y = 1400                      # supply via stack of each conducting finger
SOURCE_Y = 1900                     # source finger's active
CASCODE_Y = SOURCE_Y + 4200
VBP_Y = SOURCE_Y + 3580             # centre of each M2 gate line
VCASC_Y = SOURCE_Y + 6100
VCASR_Y = SOURCE_Y + 6700
TRACK_Y = SOURCE_Y + 7400           # CELL track 0, then one track every TRACK_PITCH
TRACK_PITCH = 650                   # 0.45 um between tracks keeps a unary CELL net under 1 pF

# FINGER FRAME (nm right of the finger's origin)
CASCODE_X = 3580                    # cascode source strip on top of the source finger's drain strip
SOURCE_STRIP = (70, 230)
DRAIN_STRIP = (3650, 3810)
CASCODE_DRAIN_STRIP = (5030, 5190)
CASCODE_GATE_BAR = (4275, 4565)

# EDGE BUSES (nm)
LEFT_BUSES = {"WELL": -8000, "VBP": -6000, "VCASC": -4000, "VCASR": -2000}
BUS_WIDTH = 1000
CELL_BUS_PITCH = 1000
CELL_BUS_WIDTH = 400

# SHEET AND VIA RESISTANCES
# typical values of the kit's parasitic stack (TopMetal1, TopMetal2, TopVia2)
TOPMETAL1_OHM_SQ = 0.018
TOPMETAL2_OHM_SQ = 0.011
TOPVIA2_OHM = 1.1


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.Box(left, bottom, right, top))

    def via(self, layer, x, y, size=190):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.Text(text, pya.Trans(x, y)))


def pad(canvas, layer, x, y):
    canvas.box(layer, x - 145, y - 350, x + 145, y + 350)


def via_stack_m1_m3(canvas, x, y):
    for via in (VIA1, VIA2):
        canvas.via(via, x, y - 205)
        canvas.via(via, x, y + 205)
    pad(canvas, METAL1, x, y)
    pad(canvas, METAL2, x, y)


# DEVICES
def devices(layout):
    source = layout.create_cell("pmosHV", "SG13_dev", {"w": "3.2u", "l": "3.2u", "ng": "1"})
    cascode = layout.create_cell("pmosHV", "SG13_dev", {"w": "1u", "l": "1u", "ng": "1"})
    return source, cascode


def finger_cell(layout, name, source, cascode, role):
    """One source finger and its cascode, wired for its role: 'VCASC', 'VCASR', 'replica' or 'dummy'."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    cell.insert(pya.CellInstArray(source.cell_index(), pya.Trans(0, SOURCE_Y)))
    cell.insert(pya.CellInstArray(cascode.cell_index(), pya.Trans(CASCODE_X, CASCODE_Y)))

    # gate heads
    canvas.box(GATPOLY, 340, SOURCE_Y + 3200, 3540, SOURCE_Y + 3800)
    for x in (700, 1150, 2440, 2890):
        canvas.box(CONT, x, SOURCE_Y + 3500, x + 160, SOURCE_Y + 3660)
    canvas.box(GATPOLY, 3920, CASCODE_Y + 1000, 4920, CASCODE_Y + 1600)
    for x in (4130, 4550):
        canvas.box(CONT, x, CASCODE_Y + 1300, x + 160, CASCODE_Y + 1460)

    # source drain to cascode source
    canvas.box(METAL1, DRAIN_STRIP[0], SOURCE_Y + 3200, DRAIN_STRIP[1], CASCODE_Y)

    if role == "dummy":
        # every terminal on the well tie below
        canvas.box(METAL1, SOURCE_STRIP[0], TIE_BOTTOM + 200, SOURCE_STRIP[1], SOURCE_Y + 3710)
        canvas.box(METAL1, SOURCE_STRIP[0], SOURCE_Y + 3450, DRAIN_STRIP[1], SOURCE_Y + 3710)
        canvas.box(METAL1, DRAIN_STRIP[0], CASCODE_Y + 1000, CASCODE_DRAIN_STRIP[1], CASCODE_Y + 1510)
        return cell

    # source to the column strap
    x = (SOURCE_STRIP[0] + SOURCE_STRIP[1]) // 2
    canvas.box(METAL1, SOURCE_STRIP[0], STACK_Y, SOURCE_STRIP[1], SOURCE_Y)
    for via in (VIA1, VIA2, VIA3, VIA4):
        canvas.via(via, x, STACK_Y - 205)
        canvas.via(via, x, STACK_Y + 205)
    for metal in (METAL1, METAL2, METAL3, METAL4):
        pad(canvas, metal, x, STACK_Y)
    canvas.box(METAL5, x - 310, STACK_Y - 350, x + 310, STACK_Y + 350)
    canvas.via(TOPVIA1, x, STACK_Y, 420)

    # source gate to VBP
    canvas.box(METAL1, 600, SOURCE_Y + 3450, 3120, SOURCE_Y + 3710)
    canvas.via(VIA1, 1940, VBP_Y)

    # cascode gate
    canvas.box(METAL1, 4060, CASCODE_Y + 1250, 4780, CASCODE_Y + 1510)
    line = VCASR_Y if role == "VCASR" else VCASC_Y
    canvas.box(METAL1, CASCODE_GATE_BAR[0], CASCODE_Y + 1250, CASCODE_GATE_BAR[1], line + 150)
    canvas.via(VIA1, (CASCODE_GATE_BAR[0] + CASCODE_GATE_BAR[1]) // 2, line)

    if role == "replica":
        # cascode drain down to VBP, where the reference sinks IB1
        # The drain jogs left above the next finger's source strip, which a dummy raises to its gate.
        canvas.box(METAL1, CASCODE_DRAIN_STRIP[0], SOURCE_Y + 3900, CASCODE_DRAIN_STRIP[1], CASCODE_Y)
        canvas.box(METAL1, 4255, SOURCE_Y + 3900, CASCODE_DRAIN_STRIP[1], SOURCE_Y + 4100)
        canvas.box(METAL1, 4255, VBP_Y - 250, 4545, SOURCE_Y + 4100)
        canvas.via(VIA1, 4400, VBP_Y)
    return cell


def drain_to_track(canvas, x0, row_y, track):
    """A unit finger's cascode drain up to CELL track number track."""
    x = x0 + (CASCODE_DRAIN_STRIP[0] + CASCODE_DRAIN_STRIP[1]) // 2
    y = row_y + TRACK_Y + track * TRACK_PITCH
    canvas.box(METAL1, x0 + CASCODE_DRAIN_STRIP[0], row_y + CASCODE_Y + 1000, x0 + CASCODE_DRAIN_STRIP[1], y)
    canvas.box(METAL1, x - 145, y - 250, x + 145, y + 250)
    canvas.box(METAL2, x - 145, y - 250, x + 145, y + 250)
    canvas.via(VIA1, x, y)
    canvas.via(VIA2, x, y)
    return x


# ROWS
def row_plan():
    """Role of every finger position in every drawn row, bottom to top, with the cell of each unit finger."""
    slots = plan.slots()
    dummy_row = [("dummy", None)] * FINGERS_PER_ROW
    rows = [dummy_row]
    replica = set(plan.replica_positions())
    roles = plan.finger_roles()
    for row in range(plan.ROWS):
        fingers = [("dummy", None)]
        for column in range(plan.COLUMNS):
            cell = slots[(row, column)]
            for finger in range(plan.FINGERS_PER_UNIT):
                fingers.append(("dummy", None) if cell is None else (roles[finger], cell))
        fingers.append(("dummy", None))
        rows.append(fingers)
        if row == plan.REPLICA_AFTER_ROW:
            middle = [("dummy", None)]
            middle += [("replica", None) if position in replica else ("dummy", None)
                       for position in range(plan.COLUMNS * plan.FINGERS_PER_UNIT)]
            middle.append(("dummy", None))
            rows.append(middle)
    rows.append(dummy_row)
    return rows


def column_of_finger(index):
    return plan.column_of(index - 1)


def draw(layout):
    top = layout.create_cell("alodac_array")
    canvas = Canvas(layout, top)
    source, cascode = devices(layout)
    fingers = {role: finger_cell(layout, f"alodac_array_{role.lower()}", source, cascode, role)
               for role in ("VCASC", "VCASR", "replica", "dummy")}

    rows = row_plan()
    right = FINGERS_PER_ROW * FINGER_PITCH
    height = len(rows) * ROW_PITCH
    cell_bus_x = [right + 1500 + k * CELL_BUS_PITCH for k in range(plan.CELLS)]

    for index, row in enumerate(rows):
        row_y = index * ROW_PITCH

        # well tie strip
        canvas.box(ACTIV, -500, row_y + TIE_BOTTOM, right, row_y + TIE_TOP)
        for x in range(0, right - 500, 1000):
            canvas.box(CONT, x, row_y + 420, x + 160, row_y + 580)
        canvas.box(METAL1, LEFT_BUSES["WELL"], row_y + 370, right, row_y + 630)
        via_stack_m1_m3(canvas, LEFT_BUSES["WELL"] + BUS_WIDTH // 2, row_y + 500)

        # implant
        canvas.box(PSD, -180, row_y + SOURCE_Y - 400, right - FINGER_PITCH + 5440, row_y + SOURCE_Y + 5600)

        # gate lines
        # none in the dummy rows, where they would only add CELL coupling to VBP
        lines = (("VBP", VBP_Y), ("VCASC", VCASC_Y), ("VCASR", VCASR_Y))
        if all(role == "dummy" for role, _ in row):
            lines = ()
        for name, y in lines:
            canvas.box(METAL2, LEFT_BUSES[name], row_y + y - 150, right - FINGER_PITCH, row_y + y + 150)
            for dx in (-250, 250):
                canvas.via(VIA2, LEFT_BUSES[name] + BUS_WIDTH // 2 + dx, row_y + y)

        # fingers and their drains
        track_left = {}
        for position, (role, cell) in enumerate(row):
            x0 = position * FINGER_PITCH
            top.insert(pya.CellInstArray(fingers[role].cell_index(), pya.Trans(x0, row_y)))
            if cell is not None:
                x = drain_to_track(canvas, x0, row_y, cell)
                track_left[cell] = min(track_left.get(cell, x), x)

        # CELL tracks to the edge buses
        for cell, left in sorted(track_left.items()):
            y = row_y + TRACK_Y + cell * TRACK_PITCH
            canvas.box(METAL3, left - 145, y - 100, cell_bus_x[cell] + CELL_BUS_WIDTH // 2, y + 100)
            canvas.via(VIA3, cell_bus_x[cell], y)

    # wells
    canvas.box(NWELL, -1500, -500, right + 1000, height + 500)
    canvas.box(THICK_OXIDE, -1500, -500, right + 1000, height + 500)

    # edge buses and pins
    for name, x in LEFT_BUSES.items():
        canvas.box(METAL3, x, 0, x + BUS_WIDTH, height + 2000)
        canvas.box(METAL3_PIN, x, height + 1000, x + BUS_WIDTH, height + 2000)
        canvas.label(METAL3_PIN, name, x + BUS_WIDTH // 2, height + 1500)
    for cell, x in enumerate(cell_bus_x):
        left = x - CELL_BUS_WIDTH // 2
        canvas.box(METAL4, left, 0, left + CELL_BUS_WIDTH, height + 2000)
        canvas.box(METAL4_PIN, left, height + 1000, left + CELL_BUS_WIDTH, height + 2000)
        canvas.label(METAL4_PIN, f"CELL{cell}", x, height + 1500)

    # column straps
    straps = []
    for column in range(plan.COLUMNS):
        first = 1 + column * plan.FINGERS_PER_UNIT
        left = first * FINGER_PITCH - 600
        strap_right = (first + plan.FINGERS_PER_UNIT - 1) * FINGER_PITCH + 900
        canvas.box(TOPMETAL1, left, 0, strap_right, height + 2000)
        canvas.box(TOPMETAL1_PIN, left, height, strap_right, height + 2000)
        canvas.label(TOPMETAL1_PIN, f"AVDD{column}", (left + strap_right) // 2, height + 1000)
        straps.append((left, strap_right, 0, height + 2000))
    return top, straps


# SUPPLY MESH
def mesh_netlist(straps):
    """Column straps as drawn, and the feed at the level above as an estimate."""
    lines = [
        "* Generated by scripts/layout_array.py from the drawn column straps",
        ".subckt alodac_array_mesh AVDD WELL "
        + " ".join(f"AVDD{k}" for k in range(len(straps))) + " rail=1",
        "",
        "* FEED",
        "* Estimate of the level above, not drawn here: a TopMetal2 bar along the top and",
        "* the bottom edge, 20 um wide, fed at both ends, with eight TopVia2 onto each strap end.",
    ]
    centres = [(left + right) / 2 for left, right, _, _ in straps]
    feed_end = 0.011 * 10 / 20
    via_end = TOPVIA2_OHM / 8
    for edge in ("t", "b"):
        lines.append(f"x{edge}l AVDD {edge}0 Rparasitic R={{{feed_end:.5f}*rail}}")
        lines.append(f"x{edge}r AVDD {edge}{len(straps) - 1} Rparasitic R={{{feed_end:.5f}*rail}}")
        for k in range(len(straps) - 1):
            squares = (centres[k + 1] - centres[k]) / 1000 / 20
            lines.append(f"x{edge}{k} {edge}{k} {edge}{k + 1} Rparasitic R={{{TOPMETAL2_OHM_SQ * squares:.5f}*rail}}")
    lines += [
        "",
        "* COLUMN STRAPS",
        "* Each strap is fed at both ends and loaded evenly along its length, so its mean",
        "* drop is that of R/12, two R/6 halves in parallel.",
    ]
    worst = 0.0
    for k, (left, right, bottom, top) in enumerate(straps):
        squares = (top - bottom) / (right - left)
        strap = TOPMETAL1_OHM_SQ * squares
        half = strap / 6
        lines.append(f"xst{k} t{k} st{k} Rparasitic R={{{via_end:.5f}*rail}}")
        lines.append(f"xsb{k} b{k} sb{k} Rparasitic R={{{via_end:.5f}*rail}}")
        lines.append(f"xht{k} st{k} AVDD{k} Rparasitic R={{{half:.5f}*rail}}")
        lines.append(f"xhb{k} sb{k} AVDD{k} Rparasitic R={{{half:.5f}*rail}}")
        worst = max(worst, strap)
    lines += [
        "",
        "* WELL",
        "* The ties carry no current, so the well joins AVDD at the feed.",
        "xwell AVDD WELL Rparasitic R=1",
        ".ends alodac_array_mesh",
    ]
    return "\n".join(lines) + "\n", worst


# PICTURE
# The picture is drawn from its own copy of the layout, which adds the slot plan, a close-up of
# one unit, a legend and scale bars on layers that the kit does not use. It is 640 pixels wide,
# the datasheet's width: the full view with its legend above, the close-up below.
PICTURE_TEXT = (1000, 0)
PICTURE_LINE = (1001, 0)
TAGS = {                            # slot tag layer, colour and legend text
    "unary": ((1002, 0), 0xffffff, "0..14 unary, 16 units"),
    "binary": ((1003, 0), 0xffd54f, "B0..B3 binary, 1..8 units"),
    "replica": ((1004, 0), 0x80deea, "replica, sets VBP"),
    "spare": ((1005, 0), 0xbdbdbd, "S spare slot, dummies"),
}
# layer, legend name, colour, KLayout dither pattern (0 solid, 1 none, 4 and 8 hatches);
# the last is drawn on top
SHOWN = [
    (ACTIV, "Activ", 0x9ccc65, 0),
    (GATPOLY, "GatPoly", 0xe53935, 4),
    (METAL1, "Metal1", 0x1e88e5, 8),
    (METAL2, "Metal2 gate lines", 0x8e24aa, 4),
    (METAL3, "Metal3 CELL tracks", 0xfb8c00, 8),
    (METAL4, "Metal4 CELL buses", 0x6d4c41, 4),
    (TOPMETAL1, "TopMetal1 AVDD0..15", 0x424242, 1),
    (CONT, "Cont", 0x000000, 0),
]
PICTURE_WIDTH_PX = 640
PICTURE_PX_PER_UM = 0.9
CLOSEUP = (3, 7)                    # unit row and column of the close-up
CLOSEUP_MAG = 16
TEXT_UM = 10.0                      # glyph height, 9 pixels
LINE_UM = 1.2                       # one pixel


class Sheet:
    """Annotation shapes of the picture, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.font = pya.TextGenerator.default_generator()

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))

    def frame(self, left, bottom, right, top, width=LINE_UM):
        self.box(PICTURE_LINE, left, bottom, right, bottom + width)
        self.box(PICTURE_LINE, left, top - width, right, top)
        self.box(PICTURE_LINE, left, bottom, left + width, top)
        self.box(PICTURE_LINE, right - width, bottom, right, top)

    def text(self, string, x, y, anchor="left", height=TEXT_UM):
        """Text with its left end, centre or right end at x, centred on y (the font has capitals only)."""
        region = self.font.text(string, self.layout.dbu, height / 0.7)
        box = region.bbox()
        width = box.width() * self.layout.dbu
        left = {"left": x, "centre": x - width / 2, "right": x - width}[anchor]
        shift = pya.DTrans(left - box.left * self.layout.dbu, y - height / 2 - box.bottom * self.layout.dbu)
        region.transform(shift.to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*PICTURE_TEXT)).insert(region)

    def tag(self, kind, string, x, y, width=21.0, height=14.0):
        self.box(TAGS[kind][0], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.frame(x - width / 2, y - height / 2, x + width / 2, y + height / 2, 0.8)
        self.text(string, x, y, "centre")

    def swatch(self, layer, x, y):
        self.box(layer, x, y - 6, x + 20, y + 6)
        self.frame(x, y - 6, x + 20, y + 6, 0.8)

    def scale_bar(self, x, y, length_um, drawn_um):
        self.box(PICTURE_LINE, x, y - 1.5, x + drawn_um, y + 1.5)
        for end in (x, x + drawn_um - LINE_UM):
            self.box(PICTURE_LINE, end, y - 5, end + LINE_UM, y + 5)
        self.text(f"{length_um:g} um", x + drawn_um + 6, y)


def unit_centre(row, column):
    """Centre of a unit slot in the drawn array, in um."""
    drawn_row = 1 + row + (1 if row > plan.REPLICA_AFTER_ROW else 0)
    x = (1 + column * plan.FINGERS_PER_UNIT + plan.FINGERS_PER_UNIT / 2) * FINGER_PITCH / 1000
    return x, (drawn_row + 0.5) * ROW_PITCH / 1000


def slot_plan(sheet):
    """A tag on every slot with the cell it holds."""
    for (row, column), cell in sorted(plan.slots().items(), key=lambda item: item[0]):
        x, y = unit_centre(row, column)
        if cell is None:
            sheet.tag("spare", "S", x, y)
        elif cell < plan.UNARY_CELLS:
            sheet.tag("unary", str(cell), x, y)
        else:
            sheet.tag("binary", f"B{cell - plan.UNARY_CELLS}", x, y)
    replica = plan.replica_positions()
    x = (1 + (replica[0] + replica[-1] + 1) / 2) * FINGER_PITCH / 1000
    sheet.tag("replica", f"REPLICA, {plan.REPLICA_FINGERS} FINGERS", x,
              (plan.REPLICA_AFTER_ROW + 2.5) * ROW_PITCH / 1000, 190)


def closeup(layout, top, sheet, left, top_y):
    """One unit magnified below the full view, its fingers, cascodes, gate lines and tracks named."""
    row, column = CLOSEUP
    x0 = (1 + column * plan.FINGERS_PER_UNIT) * FINGER_PITCH
    y0 = (1 + row) * ROW_PITCH
    window = pya.Box(x0 - 1500, y0, x0 + plan.FINGERS_PER_UNIT * FINGER_PITCH + 600, y0 + ROW_PITCH)
    um = layout.dbu
    bottom = top_y - window.height() * um * CLOSEUP_MAG
    shift = pya.DCplxTrans(CLOSEUP_MAG, 0, False, left - window.left * um * CLOSEUP_MAG,
                           bottom - window.bottom * um * CLOSEUP_MAG)
    sheet.cell.insert(pya.DCellInstArray(layout.clip(top.cell_index(), window), shift))
    right = left + window.width() * um * CLOSEUP_MAG
    sheet.frame(left, bottom, right, top_y)

    for finger, role in enumerate(plan.finger_roles()):
        centre = (shift * pya.DPoint((x0 + (finger + 0.5) * FINGER_PITCH) * um, 0)).x
        sheet.text("MAIN" if role == "VCASC" else "RANGE", centre, top_y + 24, "centre")
        sheet.text(role, centre, top_y + 10, "centre")

    def leader(y_nm, label, side, dy=0.0):
        y = (shift * pya.DPoint(0, (y0 + y_nm) * um)).y
        if side == "left":
            sheet.box(PICTURE_LINE, left - 12, y - LINE_UM / 2, left, y + LINE_UM / 2)
            sheet.text(label, left - 15, y + dy, "right")
        else:
            sheet.box(PICTURE_LINE, right, y - LINE_UM / 2, right + 12, y + LINE_UM / 2)
            sheet.text(label, right + 15, y + dy)

    leader(VBP_Y, "VBP", "left")
    leader(VCASC_Y, "VCASC", "left", -6)
    leader(VCASR_Y, "VCASR", "left", 6)
    leader((TIE_BOTTOM + TIE_TOP) // 2, "WELL", "left")
    leader(TRACK_Y + 9 * TRACK_PITCH, f"CELL0..{plan.CELLS - 1}", "right")
    leader(CASCODE_Y + 500, "CASCODE 1/1", "right", 4)
    leader(SOURCE_Y + 1600, "SOURCE 3.2/3.2", "right")
    leader(STACK_Y, "VIAS TO STRAP", "right", -4)
    return bottom


def picture(gds, png):
    import klayout.lay as lay

    layout = pya.Layout()
    layout.read(str(gds))
    array = layout.top_cell()
    sheet_cell = layout.create_cell("alodac_array_picture")
    sheet_cell.insert(pya.CellInstArray(array.cell_index(), pya.Trans()))
    sheet = Sheet(layout, sheet_cell)
    box = array.dbbox()
    edge = PICTURE_WIDTH_PX / PICTURE_PX_PER_UM + box.left - 4

    # full view with the slot plan, the close-up's unit framed
    slot_plan(sheet)
    x, y = unit_centre(*CLOSEUP)
    sheet.frame(x - 12.25, y - 10.8, x + 12.25, y + 10.8, 2.4)
    sheet.text(f"ALODAC_ARRAY {box.width():.1f} X {box.height():.1f} UM", box.left, box.top + 14)
    sheet.scale_bar(box.left, box.bottom - 18, 100, 100)

    # legend beside it
    x = box.right + 22
    y = box.top - 4
    sheet.text("LAYERS", x, y)
    for layer, name, _, _ in SHOWN:
        y -= 17
        sheet.swatch(layer, x, y)
        sheet.text(name.upper(), x + 26, y)
    y -= 30
    sheet.text("SLOT PLAN", x, y)
    for layer, _, name in TAGS.values():
        y -= 17
        sheet.swatch(layer, x, y)
        sheet.text(name.upper(), x + 26, y)
    y -= 17
    sheet.text("UNARY CELL K TAKES", x, y - 8)
    sheet.text("(ROW + COLUMN) MOD 16 = K", x, y - 23)
    sheet.text("FRAMED: THE UNIT BELOW", x, y - 46)

    # close-up of the framed unit below
    top_y = box.bottom - 100
    row, column = CLOSEUP
    sheet.text(f"ONE UNIT, ROW {row}, COLUMN {column}, {CLOSEUP_MAG} TIMES", box.left, top_y + 46)
    bottom = closeup(layout, array, sheet, box.left + 70, top_y)
    sheet.scale_bar(box.left + 70, bottom - 16, 5, 5 * CLOSEUP_MAG)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = sheet_cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.clear_layers()
    styles = [(layer, colour, colour, pattern) for layer, _, colour, pattern in SHOWN]
    styles += [(layer, colour, 0x000000, 0) for layer, colour, _ in TAGS.values()]
    styles += [(PICTURE_LINE, 0x000000, 0x000000, 0), (PICTURE_TEXT, 0x000000, 0x000000, 0)]
    for layer, fill, frame, pattern in styles:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer[0]}/{layer[1]}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    whole = sheet_cell.dbbox()
    whole = pya.DBox(whole.left - 4, whole.bottom - 4, edge, whole.top + 4)
    height = round(whole.height() * PICTURE_PX_PER_UM)
    if sheet_cell.dbbox().right > edge:
        sys.exit(f"layout picture: {sheet_cell.dbbox().right:.0f} um wide, {edge:.0f} um fit in {PICTURE_WIDTH_PX} pixels")
    view.save_image_with_options(str(png), PICTURE_WIDTH_PX, height, 0, 2, 0, whole, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--mesh", help="write the supply mesh netlist here")
    parser.add_argument("--png", help="write a picture of the layout here")
    args = parser.parse_args()

    layout = pya.Layout()
    layout.dbu = 0.001
    top, straps = draw(layout)
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    box = top.dbbox()
    print(f"alodac_array {box.width():.1f} um x {box.height():.1f} um")

    if args.mesh:
        text, strap = mesh_netlist(straps)
        pathlib.Path(args.mesh).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.mesh).write_text(text)
        # 1 mA over 16 straps, loaded evenly, fed at both ends
        print(f"strap {strap * 1000:.1f} mOhm, largest drop within a strap {1e-3 / 16 * strap / 8 * 1e6:.2f} uV")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
