"""Behavioural model of the stage."""

from dataclasses import dataclass, replace

import numpy as np

from .levels import STAGE_LSB
from .spectrum import sndr_db

CODES = 32
MIDSCALE = 16
NOMINAL_GAIN = 8.0
AMPLIFY_S = 50e-9
BACKEND_BITS = 7
BACKEND_RANGE_V = 1.0
FULL_SCALE_V = 0.5
LFSR_SEED = 0x4A5B
LFSR_MASK = 0x7FFF
RECORD = 4096
TONE_CYCLES = 2007
CALIBRATION = 1 << 17


@dataclass(frozen=True)
class StageParameters:
    """Parameters of the stage at one corner, input-referred unless named otherwise."""

    # Sampler
    harmonics: tuple = ()
    sampling_noise_v: float = 0.0

    # Comparator
    comparator_offset_v: float = 0.0

    # Residue amplifier
    static_gain: float = NOMINAL_GAIN
    settling_tau_s: float = 0.0
    amplify_s: float = AMPLIFY_S
    output_offset_v: float = 0.0
    amplifier_noise_v: float = 0.0

    # Dither
    dither: bool = True

    def settled_gain(self):
        """Gain after first-order settling over the amplification phase."""
        if self.settling_tau_s <= 0:
            return self.static_gain
        return self.static_gain * (1.0 - np.exp(-self.amplify_s / self.settling_tau_s))

    def without_noise(self):
        return replace(self, sampling_noise_v=0.0, amplifier_noise_v=0.0)


@dataclass
class Conversions:
    """Every quantity of a run of conversions, one entry a conversion."""

    vin: np.ndarray
    sign: np.ndarray
    code: np.ndarray
    code_new: np.ndarray
    residue: np.ndarray
    backend: np.ndarray


def lfsr_signs(count, seed=LFSR_SEED, skip=0):
    """Dither signs (+1 or -1) of x^15 + x^14 + 1, one a conversion from reset.

    As in the logic, reset loads the seed and the generator advances before every
    sample, the first one included, so the first conversion takes the sign of the
    seed advanced once.
    """
    state = seed
    signs = np.empty(count, dtype=int)
    for n in range(skip + count):
        feedback = (state >> 14 ^ state >> 13) & 1
        state = seed if state == 0 else (state << 1 & LFSR_MASK) | feedback
        if n >= skip:
            signs[n - skip] = 1 if state >> 14 & 1 else -1
    return signs


def sample(vin, parameters, rng):
    """Held input: the input, the switch's held harmonics and kT/C noise.

    Each harmonic is a Chebyshev term at full scale, so a full-scale sine gets the
    harmonic amplitudes that the switch fixture measured.
    """
    held = np.array(vin, dtype=float)
    ratio = np.clip(held / FULL_SCALE_V, -1.0, 1.0)
    for order, amplitude in parameters.harmonics:
        held = held + FULL_SCALE_V * amplitude * np.polynomial.chebyshev.chebval(
            ratio, [0.0] * order + [1.0])
    if parameters.sampling_noise_v > 0:
        held = held + rng.normal(0.0, parameters.sampling_noise_v, held.shape)
    return held


def search(held, parameters):
    """Five decisions against thresholds (c - 16) LSB, the comparator offset included."""
    code = np.zeros(held.shape, dtype=int)
    for bit in range(4, -1, -1):
        trial = code + (1 << bit)
        threshold = (trial - MIDSCALE) * STAGE_LSB + parameters.comparator_offset_v
        code = np.where(held > threshold, trial, code)
    return code


def dither_code(code, sign, enabled=True):
    """Dithered code c_new = c + d, turned inward at codes 0 and 31."""
    if not enabled:
        return code.copy()
    step = np.where((code == CODES - 1) & (sign > 0), -1, sign)
    step = np.where((code == 0) & (sign < 0), 1, step)
    return code + step


def amplify(held, code_new, parameters, rng):
    """Residue G (v - (c_new - 15.5) LSB) with settling, offset and amplifier noise."""
    remainder = held - (code_new - MIDSCALE + 0.5) * STAGE_LSB
    if parameters.amplifier_noise_v > 0:
        remainder = remainder + rng.normal(0.0, parameters.amplifier_noise_v, remainder.shape)
    return parameters.settled_gain() * remainder + parameters.output_offset_v


def backend(residue):
    """Ideal 7-bit back-end over +-0.5 V: the centre of each step, clipped at the ends."""
    step = BACKEND_RANGE_V / (1 << BACKEND_BITS)
    half = 1 << (BACKEND_BITS - 1)
    level = np.clip(np.floor(residue / step), -half, half - 1)
    return (level + 0.5) * step


def convert(vin, parameters, seed=1, signs=None, sign_skip=0):
    """Run conversions of the input samples vin, with seeded noise."""
    vin = np.asarray(vin, dtype=float)
    rng = np.random.default_rng(seed)
    if signs is None:
        signs = lfsr_signs(vin.size, skip=sign_skip)
    held = sample(vin, parameters, rng)
    code = search(held, parameters)
    code_new = dither_code(code, signs, parameters.dither)
    residue = amplify(held, code_new, parameters, rng)
    return Conversions(vin=vin, sign=np.asarray(signs), code=code, code_new=code_new,
                       residue=residue, backend=backend(residue))


def estimate_gain(conversions):
    """Residue gain from the back-end's correlation with the dither sign, codes 1 to 30 only.

    There the applied step equals the sign, which is independent of the residue, so
    the back-end output moves by -G LSB per unit of sign and nothing else correlates.
    """
    inside = (conversions.code >= 1) & (conversions.code <= CODES - 2)
    if not np.any(inside):
        raise ValueError("no conversion with a code from 1 to 30")
    step = (conversions.code_new - conversions.code)[inside]
    correlation = np.sum(conversions.backend[inside] * step)
    return -correlation / (STAGE_LSB * np.sum(step * step))


def reconstruct(conversions, gain):
    """Corrected output (c_new - 15.5) LSB + D_be / G."""
    return (conversions.code_new - MIDSCALE + 0.5) * STAGE_LSB + conversions.backend / gain


def sine(count, amplitude=FULL_SCALE_V, cycles=TONE_CYCLES, record=RECORD, phase=0.0, start=0):
    """Coherent sine at cycles/record of the sample rate."""
    n = np.arange(start, start + count)
    return amplitude * np.sin(2 * np.pi * cycles * n / record + phase)


@dataclass
class SndrResult:
    sndr_db: float
    sndr_true_gain_db: float
    gain_estimate: float
    true_gain: float
    output: np.ndarray

    @property
    def gain_error_pct(self):
        return 100.0 * (self.gain_estimate / self.true_gain - 1.0)


def measure_sndr(parameters, amplitude=FULL_SCALE_V, seed=1):
    """SNDR of a 4096-sample tone after a separate 2^17-conversion calibration run.

    The calibration run converts the same tone from its own start, with its own noise
    draws, and the LFSR runs on into the measured record.
    """
    calibration = convert(sine(CALIBRATION, amplitude), parameters, seed=seed)
    gain = estimate_gain(calibration)
    record = convert(sine(RECORD, amplitude, phase=0.1), parameters, seed=seed + 1,
                     sign_skip=CALIBRATION)
    true_gain = parameters.settled_gain()
    output = reconstruct(record, gain)
    return SndrResult(
        sndr_db=sndr_db(output, cycles=TONE_CYCLES),
        sndr_true_gain_db=sndr_db(reconstruct(record, true_gain), cycles=TONE_CYCLES),
        gain_estimate=float(gain),
        true_gain=float(true_gain),
        output=output,
    )

