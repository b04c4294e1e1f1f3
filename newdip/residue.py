"""Residue and reconstruction figures of the stage."""

from dataclasses import dataclass

import numpy as np

from .levels import STAGE_LSB
from .records import RecordError

ADC_LSB = 1.0 / 1024
NOMINAL_GAIN = 8.0


@dataclass
class Conversion:
    vin: float
    code: int
    code_new: int
    residue: float


def dither_applied(conversion):
    """Applied dither d_eff = c_new - c, which must be -1, 0 or +1."""
    step = conversion.code_new - conversion.code
    if step not in (-1, 0, 1):
        raise RecordError(f"code {conversion.code} went to {conversion.code_new}")
    return step


def fit_gain(conversions):
    """Residue gain G and input offset from vin = (c_new - 15.5) LSB + r / G + offset."""
    if len(conversions) < 3:
        raise RecordError("too few conversions to fit a gain")
    residue = np.array([c.residue for c in conversions])
    coarse = np.array([c.vin - (c.code_new - 15.5) * STAGE_LSB for c in conversions])
    design = np.column_stack([residue, np.ones_like(residue)])
    (slope, offset), *_ = np.linalg.lstsq(design, coarse, rcond=None)
    if slope <= 0:
        raise RecordError(f"residue falls as the input rises (slope {slope:g})")
    return 1.0 / slope, offset


def reconstruction_errors(conversions, gain, offset):
    """Input minus its reconstruction, in volts, conversion by conversion."""
    return np.array([
        c.vin - ((c.code_new - 15.5) * STAGE_LSB + c.residue / gain + offset)
        for c in conversions
    ])


def error_lsb(conversions):
    """Largest reconstruction error in 10-bit LSB, with G and offset fitted."""
    gain, offset = fit_gain(conversions)
    return float(np.max(np.abs(reconstruction_errors(conversions, gain, offset))) / ADC_LSB)


def gain_error_pct(conversions):
    """Fitted residue gain against the nominal 8, in percent."""
    gain, _ = fit_gain(conversions)
    return float(abs(gain / NOMINAL_GAIN - 1.0) * 100.0)


def allowed_dithers(code, step):
    """Dither values the logic can apply at a code: inward only at the end codes."""
    if step == 0:
        return (0,)
    if code == 31:
        return (-1,)
    if code == 0:
        return (1,)
    return (-1, 1)


def worst_residue(conversion, gain):
    """Largest residue magnitude over every dither sign the code allows."""
    step = dither_applied(conversion)
    undithered = conversion.residue + gain * step * STAGE_LSB
    return max(abs(undithered - gain * d * STAGE_LSB) for d in allowed_dithers(conversion.code, step))


def residue_max_v(conversions):
    """Largest residue over the levels and both dither signs, in volts."""
    gain, _ = fit_gain(conversions)
    return float(max(worst_residue(c, gain) for c in conversions))
