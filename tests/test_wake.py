"""Wake-up time and comparator offset."""

import numpy as np
import pytest

from newdip.comparator import ramp_offset
from newdip.levels import STAGE_LSB
from newdip.records import RecordError
from newdip.wake import expected_residues, wake_figures


VIN = 0.1015625
CODE = 19
GAIN = 8.3


def burst(settle_from, valid_from, count=20, gain=GAIN, offset=0.0, unsettled=1.2):
    """A wake-up record at a quarter LSB into the bin of code 19, settling from one conversion."""
    hold = [205.0 + 100 * k for k in range(count)]
    signs = [1 if k % 3 else -1 for k in range(count)]
    codes = [CODE] * count
    codes_new = [CODE + s for s in signs]
    residues = []
    for k, code_new in enumerate(codes_new):
        expected = gain * (VIN - (code_new - 15.5) * STAGE_LSB)
        residues.append(expected * (unsettled if k < settle_from else 1.001) + offset)
    valid = [k >= valid_from for k in range(count)]
    return hold, residues, codes, codes_new, valid


def figures(record, vin=VIN):
    hold, residues, codes, codes_new, valid = record
    return wake_figures(200.0, hold, vin, residues, codes, codes_new, valid)


def test_wake_is_the_later_of_valid_and_settled():
    wake, unsettled, gain = figures(burst(settle_from=5, valid_from=8))
    assert (wake, unsettled) == (805.0, 0)
    assert gain == pytest.approx(GAIN * 1.001, rel=1e-9)
    wake, unsettled, _ = figures(burst(settle_from=9, valid_from=8))
    assert wake == 905.0
    assert unsettled == 1


def test_expected_residues_of_the_known_input():
    hold, residues, codes, codes_new, valid = burst(settle_from=0, valid_from=2, unsettled=1.0)
    gain, expected = expected_residues(VIN, [r / 1.001 for r in residues], codes, codes_new)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert expected[0] == pytest.approx(GAIN * 0.75 * STAGE_LSB, rel=1e-9)
    assert expected[1] == pytest.approx(-GAIN * 1.25 * STAGE_LSB, rel=1e-9)


def test_first_conversion_with_another_code_is_checked_not_fitted():
    hold, residues, codes, codes_new, valid = burst(settle_from=0, valid_from=2, unsettled=1.0)
    codes[0], codes_new[0], residues[0] = CODE + 1, CODE, -0.0085
    wake, unsettled, gain = figures((hold, residues, codes, codes_new, valid))
    assert gain == pytest.approx(GAIN * 1.001, rel=1e-9)
    assert (wake, unsettled) == (205.0, 0)


def test_residue_off_by_one_percent_at_the_end_is_unsettled():
    hold, residues, codes, codes_new, valid = burst(settle_from=0, valid_from=2, unsettled=1.0)
    residues[-1] *= 1.02
    with pytest.raises(RecordError, match="outside 1%"):
        figures((hold, residues, codes, codes_new, valid))


def test_steady_wrong_state_fails():
    # Every residue is 5 mV off from the first conversion on and never moves, so a
    # check against the record's own end would find it settled at once.
    with pytest.raises(RecordError, match="outside 1%"):
        figures(burst(settle_from=0, valid_from=2, offset=5e-3))


def test_steady_clipped_output_fails():
    hold, residues, codes, codes_new, valid = burst(settle_from=0, valid_from=2)
    residues = [max(r, -0.3) for r in residues]
    with pytest.raises(RecordError, match="outside 1%"):
        figures((hold, residues, codes, codes_new, valid))


def test_steady_state_at_another_input_fails():
    with pytest.raises(RecordError, match="outside 1%"):
        figures(burst(settle_from=0, valid_from=2), vin=VIN + 2e-3)


def test_gain_off_by_two_fails():
    for gain in (GAIN / 2, GAIN * 2):
        with pytest.raises(RecordError, match="residue gain"):
            figures(burst(settle_from=0, valid_from=2, gain=gain))


def test_garbled_codes_fail():
    hold, residues, codes, codes_new, valid = burst(settle_from=2, valid_from=8)
    codes_new[4] = CODE + 4
    with pytest.raises(RecordError, match="went to"):
        figures((hold, residues, codes, codes_new, valid))


def test_garbled_residue_fails():
    hold, residues, codes, codes_new, valid = burst(settle_from=2, valid_from=8)
    residues[6] = float("nan")
    with pytest.raises(RecordError, match="not a number"):
        figures((hold, residues, codes, codes_new, valid))


def test_record_with_one_dither_sign_fails():
    hold, residues, codes, codes_new, valid = burst(settle_from=2, valid_from=8)
    codes_new = [CODE + 1] * len(codes)
    with pytest.raises(RecordError):
        figures((hold, residues, codes, codes_new, valid))


def test_wake_record_without_valid_fails():
    with pytest.raises(RecordError):
        figures(burst(settle_from=2, valid_from=99))


def test_truncated_wake_record_fails():
    hold, residues, codes, codes_new, valid = burst(settle_from=2, valid_from=8)
    with pytest.raises(RecordError):
        figures((hold[:-1], residues, codes, codes_new, valid))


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
