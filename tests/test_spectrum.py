"""Spectral figures."""

import numpy as np
import pytest

from newdip.spectrum import RecordError, sfdr_db, sndr_db


def tone(n, cycles, amplitude, phase=0.0):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * k / n + phase)


def test_sndr_of_known_spurs():
    # Signal power 0.5, spurs 2e-6 and 0.5e-6: SNDR 10 log10(0.5 / 2.5e-6) = 53.01 dB
    record = tone(4096, 2007, 1.0) + tone(4096, 11, 2e-3) + tone(4096, 301, 1e-3, 0.3)
    assert sndr_db(record, 2007) == pytest.approx(53.0103, abs=0.01)


def test_sndr_of_seeded_noise():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    record = tone(4096, 2007, 0.5) + rng.normal(0.0, sigma, 4096)
    expected = 10 * np.log10(0.125 / sigma**2)
    assert sndr_db(record, 2007) == pytest.approx(expected, abs=0.3)


def test_sfdr_picks_the_largest_spur():
    record = tone(100, 49, 0.5) + tone(100, 47, 5e-4) + tone(100, 3, 2e-4)
    assert sfdr_db(record, 49) == pytest.approx(60.0, abs=0.01)


def test_sfdr_refuses_a_record_whose_tone_is_elsewhere():
    record = tone(100, 21, 0.5) + tone(100, 49, 1e-3)
    with pytest.raises(RecordError):
        sfdr_db(record, 49)


@pytest.mark.parametrize("record", [np.zeros(4), np.array([0.1, np.nan] * 50), np.ones((10, 10))])
def test_short_or_garbled_records_fail(record):
    with pytest.raises(RecordError):
        sfdr_db(record)
