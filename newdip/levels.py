"""Input levels of the stage bench."""

STAGE_LSB = 1.0 / 32
LEVELS = 64
LEVEL_STEP = 1.0 / LEVELS
SETTLING = (32, 0, 63, 31)
ORDER_STRIDE = 37
CONVERSION_NS = 100.0
CHANGE_NS = 50.0
RAMP_NS = 1.0


def level_volts(index):
    """Differential input of level index, from -0.5 V + half a step."""
    if not 0 <= index < LEVELS:
        raise ValueError(f"level {index} outside 0 to {LEVELS - 1}")
    return -0.5 + (index + 0.5) * LEVEL_STEP


def sequence():
    """Level index of every conversion: the settling ones, then each level once."""
    measured = [(ORDER_STRIDE * j) % LEVELS for j in range(LEVELS)]
    return list(SETTLING) + measured


def pwl_points(first_start_ns, side):
    """PWL corners of one input side, as offsets from vcm, changing mid-amplification."""
    sign = 1.0 if side == "p" else -1.0
    points = []
    previous = None
    for n, index in enumerate(sequence()):
        volts = sign * level_volts(index) / 2
        if previous is None:
            points.append((0.0, volts))
        else:
            change = first_start_ns + (n - 1) * CONVERSION_NS + CHANGE_NS
            points.append((change, previous))
            points.append((change + RAMP_NS, volts))
        previous = volts
    return points
