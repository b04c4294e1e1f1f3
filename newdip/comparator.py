"""Comparator offset from slow input ramps."""

import numpy as np

from .records import RecordError


def crossing(inputs, decisions, rising):
    """Input at which the decisions change over one ramp."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise RecordError("ramp record is short or its columns differ in length")
    steps = np.diff(inputs)
    if rising and not np.all(steps > 0) or not rising and not np.all(steps < 0):
        raise RecordError("ramp input is not monotonic in its direction")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 0:
        raise RecordError("the decisions never change over the ramp")
    expected_first = 0 if rising else 1
    if decisions[0] != expected_first or decisions[-1] != 1 - expected_first:
        raise RecordError("the ramp does not start and end on opposite decisions")

    # Take the middle of the region where the decisions change
    low = inputs[changes[0]]
    high = inputs[changes[-1] + 1]
    return float((low + high) / 2)


def ramp_offset(up_inputs, up_decisions, down_inputs, down_decisions):
    """Offset as the mean of the rising and falling crossings."""
    up = crossing(up_inputs, up_decisions, rising=True)
    down = crossing(down_inputs, down_decisions, rising=False)
    return (up + down) / 2
