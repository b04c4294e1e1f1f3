"""Residue and reconstruction figures of the stage."""

from dataclasses import dataclass

import numpy as np

from .levels import STAGE_LSB
from .records import RecordError, code_value, logic_bits

ADC_LSB = 1.0 / 1024
NOMINAL_GAIN = 8.0


@dataclass
class Conversion:
    vin: float
    code: int
    code_new: int
    residue: float


def decode_rows(table, inputs, vdd):
    """Conversions and the amplifier output before R_19 from a bench's conversion rows.

    Each row holds the conversion number, sample 1 ns after R_0, the amplifier output
    0.2 ns before R_19, the held residue, code1 to code5, code_new1 to code_new5 and
    any further logic outputs, each of which must sit at a rail.
    """
    if len(table) != len(inputs):
        raise RecordError(f"{len(table)} conversion rows for {len(inputs)} inputs")
    conversions, amplifier = [], []
    for row, vin in zip(table, inputs):
        # Check that the row belongs to a conversion that sampled when expected
        if logic_bits([row[1]], vdd)[0] != 1:
            raise RecordError(f"conversion {int(row[0])}: sample is low 1 ns after R_0")
        bits = logic_bits(row[4:], vdd)
        conversions.append(Conversion(vin=vin, code=code_value(bits[0:5]),
                                      code_new=code_value(bits[5:10]), residue=float(row[3])))
        amplifier.append(float(row[2]))
    return conversions, amplifier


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


def ideal_code(vin):
    """Code of an ideal search, with thresholds at (c - 16) LSB."""
    return int(np.clip(np.floor(vin / STAGE_LSB + 16), 0, 31))


def msb_attenuation(inputs, top_plates):
    """Top-plate step over the ideal 8-LSB step of the first decision, at code-16 levels.

    top_plates holds the differential top-plate voltage before the first and the second
    strobe of each conversion. Only conversions within one LSB of the code-16 threshold
    are used, where the first strobe sees the top plates near balance.
    """
    steps = [abs(second - first) / (8 * STAGE_LSB)
             for vin, (first, second) in zip(inputs, top_plates) if abs(vin) < STAGE_LSB]
    if not steps:
        raise RecordError("no conversion near the code-16 threshold to take the attenuation from")
    if not all(0 < step <= 1 for step in steps):
        raise RecordError(f"top-plate step outside (0, 1] of the ideal one: {steps}")
    return float(np.mean(steps))


def strobe_kick_lsb(top_plates, attenuation):
    """Largest top-plate move from 0.1 ns before a strobe to 0.1 ns before the next DAC update.

    top_plates holds (before the strobe, before the update) pairs of the differential
    top-plate voltage. comp_clk is high over that time, so the move is mostly the latch's
    kick back through the preamp, with whatever the DAC had still to settle. It is referred
    to the stage input through the attenuation and given in stage LSB.
    """
    if not top_plates:
        raise RecordError("no strobes to take the move from")
    if not 0 < attenuation <= 1:
        raise RecordError(f"attenuation {attenuation} outside (0, 1]")
    return float(max(abs(before - after) for before, after in top_plates) / attenuation / STAGE_LSB)


SETTLING_LIMIT_LSB = 0.1


def input_slope(remainders, finals):
    """Settled node voltage per volt of input less threshold, fitted over the given updates."""
    remainders = np.asarray(remainders, dtype=float)
    finals = np.asarray(finals, dtype=float)
    if len(remainders) != len(finals) or len(remainders) < 2:
        raise RecordError("too few settled values to fit a slope")
    if np.ptp(remainders) == 0:
        raise RecordError("every settled value has the same remainder")
    slope, _ = np.polyfit(remainders, finals, 1)
    return float(slope)


def settling_ns(time, wave, edge, end, slope, limit=SETTLING_LIMIT_LSB):
    """Time from the DAC pin's edge after which a node stays within limit of its final value.

    time and wave are a waveform in seconds and volts. The final value is the wave at end,
    the last instant before the next update, and the error is referred to the stage input
    through slope (node volts per input volt) and given in stage LSB. The crossing is
    interpolated between time points. A node that is still outside the limit after half
    of its dwell has no trustworthy final value, and the record fails.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) < 2 or time[0] > edge or time[-1] < end:
        raise RecordError(f"the waveform does not cover {edge * 1e9:.3f} to {end * 1e9:.3f} ns")
    if slope == 0:
        raise RecordError("a slope of zero refers nothing to the input")
    final = np.interp(end, time, wave)
    inside = (time > edge) & (time < end)
    points = np.concatenate([[edge], time[inside], [end]])
    errors = np.abs(np.interp(points, time, wave) - final) / abs(slope) / STAGE_LSB
    over = np.nonzero(errors > limit)[0]
    if len(over) == 0:
        return 0.0
    last = over[-1]
    crossing = points[last] + (points[last + 1] - points[last]) * (errors[last] - limit) / (
        errors[last] - errors[last + 1])
    if crossing - edge > (end - edge) / 2:
        raise RecordError(f"still {errors[last]:.3f} LSB from its final value "
                          f"{(points[last] - edge) * 1e9:.3f} ns after the edge at {edge * 1e9:.3f} ns")
    return float((crossing - edge) * 1e9)


def error_at_lsb(time, wave, edge, end, slope, after_ns):
    """Signed distance from the final value a given time after the edge, in stage LSB."""
    final = np.interp(end, time, wave)
    return float((np.interp(edge + after_ns * 1e-9, time, wave) - final) / abs(slope) / STAGE_LSB)
