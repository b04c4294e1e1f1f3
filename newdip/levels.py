"""Input levels of the stage and threshold benches."""

import random
from pathlib import Path

STAGE_LSB = 1.0 / 32
LEVELS = 64
LEVEL_STEP = 1.0 / LEVELS
SETTLING = (32, 0, 63, 31)
ORDER_STRIDE = 37
CONVERSION_NS = 100.0
# The logic's first R_0 comes 12.5 ns into a bench run: rst_n rises at 2 ns, the first two
# rising edges at 2.5 and 7.5 ns pass the synchroniser and the third starts conversion 0.
FIRST_START_NS = 12.5
CHANGE_NS = 50.0
RAMP_NS = 1.0
ORDER_LINE = "* Level order: "

# First run: both ends of the range and both sides of the transitions into codes 8, 16
# and 24, after the stage bench's settling conversions
FIRST_RUN_LEVELS = (0, 1, 15, 16, 31, 32, 47, 48, 62, 63)

# Threshold bench: two settling conversions, then 0.05 mV either side of the thresholds of
# codes 1, 16 and 31, and 0.05 mV inside both ends of the input range. The input changes
# sign from each conversion to the next.
THRESHOLD_SETTLING = (32, 0)
THRESHOLD_STEP = 0.05e-3
THRESHOLD_LEVELS = (
    15 * STAGE_LSB + THRESHOLD_STEP,
    -15 * STAGE_LSB - THRESHOLD_STEP,
    THRESHOLD_STEP,
    -15 * STAGE_LSB + THRESHOLD_STEP,
    15 * STAGE_LSB - THRESHOLD_STEP,
    -THRESHOLD_STEP,
    0.5 - THRESHOLD_STEP,
    -0.5 + THRESHOLD_STEP,
)


def level_volts(index):
    """Differential input of level index, from -0.5 V + half a step."""
    if not 0 <= index < LEVELS:
        raise ValueError(f"level {index} outside 0 to {LEVELS - 1}")
    return -0.5 + (index + 0.5) * LEVEL_STEP


def sequence(seed=None):
    """Level index of every conversion: the settling ones, then each level once.

    The levels follow a stride of 37, or with a seed an order shuffled from it.
    """
    measured = [(ORDER_STRIDE * j) % LEVELS for j in range(LEVELS)]
    if seed is not None:
        random.Random(seed).shuffle(measured)
    return list(SETTLING) + measured


def read_order(path):
    """Level order that a generated level file records on its order line."""
    for line in Path(path).read_text().splitlines():
        if line.startswith(ORDER_LINE):
            fields = line[len(ORDER_LINE):].split()
            try:
                return [int(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}: garbled level order") from None
    raise ValueError(f"{path}: no level order")


def first_run_sequence():
    """Level index of every first-run conversion: the settling ones, then the short list."""
    return list(SETTLING) + list(FIRST_RUN_LEVELS)


def threshold_sequence():
    """Differential input of every threshold bench conversion: settling, then the levels."""
    settling = [level_volts(index) for index in THRESHOLD_SETTLING]
    return settling + list(THRESHOLD_LEVELS)


def pwl_points(first_start_ns, side, inputs=None):
    """PWL corners of one input side, as offsets from vcm, changing mid-amplification."""
    if inputs is None:
        inputs = [level_volts(index) for index in sequence()]
    sign = 1.0 if side == "p" else -1.0
    points = []
    previous = None
    for n, differential in enumerate(inputs):
        volts = sign * differential / 2
        if previous is None:
            points.append((0.0, volts))
        else:
            change = first_start_ns + (n - 1) * CONVERSION_NS + CHANGE_NS
            points.append((change, previous))
            points.append((change + RAMP_NS, volts))
        previous = volts
    return points
