# FUNCTION BENCH TIMING
CLOCK_PERIOD_S = 500e-9          # 2 MS/s
FIRST_EDGE_S = 2.5e-6            # supplies ramp over the first 1 us, reset lifts at 1.6 us, the bias settles by 2.8 us
RANGE_WAIT_S = 2.0e-6            # clock stopped after a RANGE edge, the 2 us that the datasheet states

# One code between 0 and 255 in each range. Each splits the cells so that any one cell stuck
# on or off moves a judged code by at least 0.64 LSB off its line: 83 has T0 to T4, B0 and B1
# on, 166 has T0 to T9, B1 and B2 on. Their binary patterns 0011 and 0110 give each binary cell
# its own pair of states, so two binary cells swapped show in one range or the other.
CODE_HI = 83
CODE_LO = 166


# CODE SEQUENCE
# Each entry is (RANGE, code) for one clock period. From reset the 1.0 mA range turns its cells
# on in two groups, the 200 uA range turns them all off and on again, and the last period turns
# them off in the 1.0 mA range. Both RANGE edges come at code 255.
def function_sequence():
    periods = [(1, CODE_HI), (1, 255)]
    periods += [(0, 255), (0, 0), (0, CODE_LO), (0, 255)]
    periods += [(1, 255), (1, 0)]
    return periods


def schedule(periods):
    """Rising clock edge of each period, the RANGE edges as (time, new level), and the end of the last period.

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
