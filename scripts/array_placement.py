"""Slot plan of the Alodac current-source array, shared by the schematic generator and the layout script."""
import sys

# GRID
ROWS = 16
COLUMNS = 16
FINGERS_PER_UNIT = 5
MAIN_FINGER = 2                  # finger position of the main finger within its unit, between the range fingers
REPLICA_FINGERS = 51
REPLICA_AFTER_ROW = 7            # the replica row lies between unit rows 7 and 8
UNARY_CELLS = 15
BINARY_CELLS = 4
CELLS = UNARY_CELLS + BINARY_CELLS

# BINARY SLOTS
# rows on the anti-diagonal, each set centred on row 7.5
BINARY_ROWS = {
    3: [0, 2, 4, 6, 9, 11, 13, 15],
    2: [1, 5, 10, 14],
    1: [3, 12],
    0: [7],
}
SPARE_ROW = 8

# DUMMY RING
RING_FINGERS_PER_ROW = COLUMNS * FINGERS_PER_UNIT + 2   # one dummy finger at each end of every row
RING_ROWS = ROWS + 1 + 2                                 # unit rows, replica row, a dummy row above and below


def slots():
    """Cell of every (row, column) slot, or None for the spare slot."""
    # Unary cell k takes the slots with (row + column) mod 16 == k, so it has one
    # unit in every row and every column and sees the mean supply drop.
    plan = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = (row + column) % COLUMNS
            if cell < UNARY_CELLS:
                plan[(row, column)] = cell
    for bit, rows in BINARY_ROWS.items():
        for row in rows:
            plan[(row, COLUMNS - 1 - row)] = UNARY_CELLS + bit
    plan[(SPARE_ROW, COLUMNS - 1 - SPARE_ROW)] = None
    check(plan)
    return plan


def check(plan):
    counts = [0] * CELLS
    for cell in plan.values():
        if cell is not None:
            counts[cell] += 1
    expected = [16] * UNARY_CELLS + [2**bit for bit in range(BINARY_CELLS)]
    if counts != expected or len(plan) != ROWS * COLUMNS:
        sys.exit(f"array placement: cell unit counts {counts}, expected {expected}")


def finger_roles():
    """Cascode gate of each finger of a unit, left to right."""
    return ["VCASC" if finger == MAIN_FINGER else "VCASR" for finger in range(FINGERS_PER_UNIT)]


def replica_positions():
    """Finger positions of the replica row that hold replica fingers, centred; the rest are dummies."""
    width = COLUMNS * FINGERS_PER_UNIT
    start = (width - REPLICA_FINGERS) // 2
    return list(range(start, start + REPLICA_FINGERS))


def column_of(position):
    """Slot column, and so supply piece, of a finger position along a row."""
    return position // FINGERS_PER_UNIT


def dummy_count():
    width = COLUMNS * FINGERS_PER_UNIT
    spare = FINGERS_PER_UNIT
    beside_replica = width - REPLICA_FINGERS
    ring = 2 * RING_FINGERS_PER_ROW + 2 * (RING_ROWS - 2)
    return spare, beside_replica, ring
