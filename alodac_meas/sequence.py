# FUNCTION BENCH TIMING
CLOCK_PERIOD_S = 500e-9          # 2 MS/s
FIRST_EDGE_S = 2.0e-6            # supplies ramp over the first 1 us, reset lifts at 1.6 us
RANGE_WAIT_PERIODS = 8           # 4 us after each RANGE edge, which the datasheet states

# CODE SEQUENCE
# Each entry is (RANGE, code) for one clock period; RANGE edges fall between entries.
HIGH_CODES = [0, 255, 0, 1, 2, 4, 8, 16, 32, 64, 127, 128, 170, 85, 255]
LOW_CODES = [255, 0, 1, 2, 4, 8, 16, 32, 64, 127, 128, 170, 85, 255]


def function_sequence():
    periods = [(1, code) for code in HIGH_CODES]
    periods += [(0, 255)] * RANGE_WAIT_PERIODS
    periods += [(0, code) for code in LOW_CODES]
    periods += [(1, 255)] * RANGE_WAIT_PERIODS
    periods += [(1, 255), (1, 0)]
    return periods
