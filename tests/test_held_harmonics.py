"""Held-output harmonics of the sampler fixture."""

import numpy as np
import pytest

from newdip.fixtures import HELD_CYCLES, HELD_SAMPLES, held_harmonics
from newdip.records import RecordError


def record(levels, phase=0.3):
    """Held samples of a coherent tone with harmonics of given relative amplitudes."""
    n = np.arange(HELD_SAMPLES)
    angle = 2 * np.pi * HELD_CYCLES * n / HELD_SAMPLES + phase
    samples = 0.5 * np.sin(angle)
    for order, level in levels.items():
        samples = samples + 0.5 * level * np.sin(order * angle)
    return samples


def test_harmonics_come_back_with_their_sizes():
    levels = {2: 1e-4, 3: -3e-5, 5: 2e-6}
    found = dict(held_harmonics(record(levels)))
    for order in range(2, 8):
        assert abs(abs(found[order]) - abs(levels.get(order, 0.0))) < 1e-9


def test_doubled_harmonic_reads_doubled():
    single = dict(held_harmonics(record({3: 5e-5})))[3]
    double = dict(held_harmonics(record({3: 1e-4})))[3]
    assert abs(double) == pytest.approx(2 * abs(single), rel=1e-6)


def test_record_without_the_tone_fails():
    n = np.arange(HELD_SAMPLES)
    with pytest.raises(RecordError):
        held_harmonics(0.5 * np.sin(2 * np.pi * 3 * n / HELD_SAMPLES))
