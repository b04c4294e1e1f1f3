"""Worst-corner picking."""

import math

import pytest

from newdip.corners import worst_corner


@pytest.mark.parametrize("order", [("typ", "slow", "cold", "fast"), ("fast", "cold", "slow", "typ")])
def test_max_row_takes_the_largest(order):
    figures = {"typ": 0.41, "slow": 0.47, "cold": 0.45, "fast": 0.39}
    values = {corner: figures[corner] for corner in order}
    assert worst_corner(values, "max") == ("slow", 0.47)


@pytest.mark.parametrize("order", [("typ", "slow", "cold", "fast"), ("fast", "cold", "slow", "typ")])
def test_min_row_takes_the_smallest(order):
    figures = {"typ": 71.0, "slow": 66.5, "cold": 64.2, "fast": 69.9}
    values = {corner: figures[corner] for corner in order}
    assert worst_corner(values, "min") == ("cold", 64.2)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        worst_corner({"typ": 1.0, "slow": math.nan}, "max")
    with pytest.raises(ValueError):
        worst_corner({}, "min")
