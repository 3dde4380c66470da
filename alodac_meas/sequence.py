# FUNCTION BENCH TIMING
CLOCK_PERIOD_S = 500e-9          # 2 MS/s
FIRST_EDGE_S = 2.0e-6            # supplies ramp over the first 1 us, reset lifts at 1.6 us
RANGE_WAIT_S = 2.0e-6            # clock stopped after a RANGE edge, the 2 us that the datasheet states

# Each code turns on or off cells of every kind at once: 83 adds T0 to T4 with B0 and B1,
# 165 adds T5 to T9 and B2 and drops B1, 255 adds the rest. The two binary patterns 0011
# and 0101 tell every pair of binary cells apart, and every data bit toggles.
CELL_CODES = [0, 83, 165, 255]


# CODE SEQUENCE
# Each entry is (RANGE, code) for one clock period. The 1.0 mA range turns every cell on,
# the 200 uA range turns them all off and on again, and the last two periods turn them off
# in the 1.0 mA range. Both RANGE edges come at code 255.
def function_sequence():
    periods = [(1, code) for code in CELL_CODES]
    periods += [(0, code) for code in [255] + CELL_CODES]
    periods += [(1, 255), (1, 0)]
    return periods


def schedule(periods):
    """Rising clock edge of each period, the RANGE edges as (time, new level), and the closing edge.

    Where RANGE changes between two periods, the clock stops with the code held, RANGE
    moves one period after the last edge, and the clock starts again RANGE_WAIT_S later.
    """
    edges, range_edges = [], []
    when = FIRST_EDGE_S
    for index, (level, code) in enumerate(periods):
        if index and level != periods[index - 1][0]:
            if code != periods[index - 1][1]:
                raise ValueError(f"period {index}: the code must be held across a RANGE edge")
            range_edges.append((when, level))
            when += RANGE_WAIT_S
        edges.append(when)
        when += CLOCK_PERIOD_S
    return edges, range_edges, when
