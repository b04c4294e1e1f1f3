"""Threshold sweep levels and decisions."""

import math
from dataclasses import dataclass

from .levels import ORDER_STRIDE, STAGE_LSB, THRESHOLD_SETTLING, level_volts
from .records import RecordError
from .residue import dither_applied, worst_residue

SWEEP_STEP = 2e-3
THRESHOLD_CODES = tuple(range(1, 32))
SWEEP_SLICES = 2
RESIDUE_RANGE_V = 0.5


@dataclass(frozen=True)
class SweepLevel:
    """One level next to the threshold of code `code`, below it (side -1) or above it (+1)."""

    code: int
    side: int
    vin: float

    @property
    def expected(self):
        return self.code - 1 if self.side < 0 else self.code


@dataclass(frozen=True)
class Decision:
    """A converted sweep level with its residue over both dither signs."""

    level: SweepLevel
    code: int
    code_new: int
    dither: int
    residue: float
    worst: float

    @property
    def wrong(self):
        return self.code != self.level.expected

    @property
    def in_range(self):
        return self.worst <= RESIDUE_RANGE_V


def threshold_volts(code):
    """Differential input at which the decision between codes code - 1 and code falls."""
    return (code - 16) * STAGE_LSB


def sweep_levels(step=SWEEP_STEP):
    """Both levels of every threshold, in rising order."""
    return [SweepLevel(code, side, threshold_volts(code) + side * step)
            for code in THRESHOLD_CODES for side in (-1, 1)]


def sweep_order(step=SWEEP_STEP):
    """Levels in conversion order, striding through the rising list so that the input jumps."""
    levels = sweep_levels(step)
    if math.gcd(ORDER_STRIDE, len(levels)) != 1:
        raise ValueError(f"stride {ORDER_STRIDE} does not visit all {len(levels)} levels")
    return [levels[(ORDER_STRIDE * j) % len(levels)] for j in range(len(levels))]


def sweep_slices(slices=SWEEP_SLICES, step=SWEEP_STEP):
    """The order cut into equal slices; the last is filled up from the start of the order."""
    order = sweep_order(step)
    if not 1 <= slices <= len(order):
        raise ValueError(f"{slices} slices for {len(order)} levels")
    length = math.ceil(len(order) / slices)
    return [[order[(k * length + j) % len(order)] for j in range(length)] for k in range(slices)]


def settling_inputs():
    """Differential inputs of the conversions that start every slice."""
    return [level_volts(index) for index in THRESHOLD_SETTLING]


def judge(levels, conversions, gain):
    """Decisions of the converted levels, with the residue's worst dither sign at the fitted gain."""
    if len(levels) != len(conversions):
        raise RecordError(f"{len(conversions)} conversions for {len(levels)} levels")
    decisions = []
    for level, conversion in zip(levels, conversions):
        if abs(conversion.vin - level.vin) > 1e-9:
            raise RecordError(f"conversion at {conversion.vin:g} V read for the level at {level.vin:g} V")
        decisions.append(Decision(level=level, code=conversion.code, code_new=conversion.code_new,
                                  dither=dither_applied(conversion), residue=conversion.residue,
                                  worst=worst_residue(conversion, gain)))
    return decisions


def wrong_thresholds(decisions):
    """Codes whose threshold was decided wrongly on either side, once each."""
    return sorted({d.level.code for d in decisions if d.wrong})
