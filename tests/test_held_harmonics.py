"""Held-output harmonics of the sampler fixture."""

import numpy as np
import pytest

from newdip.fixtures import HELD_CYCLES, HELD_SAMPLES, held_harmonics
from newdip.model import FULL_SCALE_V, StageParameters, sample
from newdip.records import RecordError

# Harmonics 2 to 7 with both signs and unequal sizes
HARMONICS = ((2, 1e-4), (3, -3e-5), (4, 2e-6), (5, -4e-6), (6, 7e-7), (7, -1e-6))


def model_record(harmonics, phase=0.3):
    """Held samples of a full-scale coherent tone, bent by the model's own harmonic terms."""
    n = np.arange(HELD_SAMPLES)
    vin = FULL_SCALE_V * np.sin(2 * np.pi * HELD_CYCLES * n / HELD_SAMPLES + phase)
    return sample(vin, StageParameters(harmonics=tuple(harmonics)), np.random.default_rng(1))


def test_model_harmonics_come_back_signed():
    # What the fixture reads is what the model adds back, sign included, at any phase
    for phase in (0.0, 0.3, 1.1, 2.5, -2.0):
        found = dict(held_harmonics(model_record(HARMONICS, phase)))
        for order, level in HARMONICS:
            assert found[order] == pytest.approx(level, abs=1e-9), (phase, order)


def test_a_harmonic_of_the_other_sign_reads_the_other_sign():
    for order, level in HARMONICS:
        flipped = [(k, -v if k == order else v) for k, v in HARMONICS]
        found = dict(held_harmonics(model_record(flipped)))
        assert found[order] == pytest.approx(-level, abs=1e-9)
        assert np.sign(found[order]) == -np.sign(level)


def test_a_lone_harmonic_leaves_the_others_at_zero():
    found = dict(held_harmonics(model_record([(3, -5e-5)])))
    assert found[3] == pytest.approx(-5e-5, abs=1e-9)
    for order in (2, 4, 5, 6, 7):
        assert found[order] == pytest.approx(0.0, abs=1e-9)


def test_doubled_harmonic_reads_doubled():
    single = dict(held_harmonics(model_record([(3, 5e-5)])))[3]
    double = dict(held_harmonics(model_record([(3, 1e-4)])))[3]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_record_without_the_tone_fails():
    n = np.arange(HELD_SAMPLES)
    with pytest.raises(RecordError):
        held_harmonics(0.5 * np.sin(2 * np.pi * 3 * n / HELD_SAMPLES))
