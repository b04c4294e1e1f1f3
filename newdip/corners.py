"""Worst corner of a figure."""

import math


def worst_corner(values, sense):
    """Corner and value of the worst figure: the largest for a max row, the smallest for a min row."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    if not values:
        raise ValueError("no corners to pick from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"corner {corner} has no number: {value!r}")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
