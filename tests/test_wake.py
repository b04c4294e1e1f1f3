"""Wake-up time and comparator offset."""

import numpy as np
import pytest

from newdip.comparator import ramp_offset
from newdip.records import RecordError
from newdip.wake import wake_figures


def burst(settle_from, valid_from, count=20):
    hold = [205.0 + 100 * k for k in range(count)]
    signs = [1 if k % 3 else -1 for k in range(count)]
    settled = {1: 0.1875, -1: -0.3125}
    residues = [settled[s] * (1.2 if k < settle_from else 1.001) for k, s in enumerate(signs)]
    valid = [k >= valid_from for k in range(count)]
    return hold, residues, signs, valid


def test_wake_is_the_later_of_valid_and_settled():
    hold, residues, signs, valid = burst(settle_from=5, valid_from=8)
    assert wake_figures(200.0, hold, residues, signs, valid) == (805.0, 0)
    hold, residues, signs, valid = burst(settle_from=9, valid_from=8)
    wake, unsettled = wake_figures(200.0, hold, residues, signs, valid)
    assert wake == 905.0
    assert unsettled == 1


def test_wake_record_without_valid_fails():
    hold, residues, signs, valid = burst(settle_from=2, valid_from=99)
    with pytest.raises(RecordError):
        wake_figures(200.0, hold, residues, signs, valid)


def test_truncated_wake_record_fails():
    hold, residues, signs, valid = burst(settle_from=2, valid_from=8)
    with pytest.raises(RecordError):
        wake_figures(200.0, hold[:-1], residues, signs, valid)


def test_offset_from_ramps_keeps_its_sign():
    up = np.linspace(-5e-3, 5e-3, 101)
    down = up[::-1]
    offset = 1.3e-3
    assert ramp_offset(up, (up > offset).astype(int), down, (down > offset).astype(int)) == pytest.approx(
        offset, abs=1e-4)
    assert ramp_offset(up, (up > -offset).astype(int), down, (down > -offset).astype(int)) == pytest.approx(
        -offset, abs=1e-4)


def test_ramp_without_a_change_fails():
    up = np.linspace(-5e-3, 5e-3, 11)
    with pytest.raises(RecordError):
        ramp_offset(up, np.zeros(11), up[::-1], np.zeros(11))
