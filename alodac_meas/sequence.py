# FUNCTION BENCH TIMING
CLOCK_PERIOD_S = 500e-9          # 2 MS/s
FIRST_EDGE_S = 2.0e-6            # supplies ramp over the first 1 us, reset lifts at 1.6 us
RANGE_WAIT_PERIODS = 5           # 2.5 us after each RANGE edge, over the 2 us that the datasheet states


def cell_ramp():
    """Codes from 0 to 255 that add one unary cell a step, with each binary cell riding on one of them."""
    codes = [0]
    for unary in range(1, 16):
        binary = 1 << (unary - 1) if unary <= 4 else 0
        codes.append(16 * unary + binary)
    codes.append(255)
    return codes


# CODE SEQUENCE
# Each entry is (RANGE, code) for one clock period; RANGE edges fall between entries.
# The 1.0 mA range climbs the ramp and the 200 uA range comes down it, so every cell
# is switched once in each range.
def function_sequence():
    ramp = cell_ramp()
    periods = [(1, code) for code in ramp]
    periods += [(0, 255)] * RANGE_WAIT_PERIODS
    periods += [(0, code) for code in reversed(ramp)]
    periods += [(0, 255)]
    periods += [(1, 255)] * RANGE_WAIT_PERIODS
    periods += [(1, 255), (1, 0)]
    return periods
