"""Residue, reconstruction and gain figures."""

import numpy as np
import pytest

from newdip.levels import STAGE_LSB, level_volts, sequence
from newdip.records import RecordError, code_value, logic_bits, read_table
from newdip.residue import Conversion, error_lsb, fit_gain, gain_error_pct, residue_max_v


def ideal_stage(gain=8.0, dither=True, offset=0.0, seed=3):
    """Conversions of an ideal stage over the 64 levels with dither."""
    rng = np.random.default_rng(seed)
    conversions = []
    for index in range(64):
        vin = level_volts(index)
        code = int(np.clip(np.floor((vin + offset) / STAGE_LSB + 16), 0, 31))
        step = 0
        if dither:
            step = 1 if rng.random() < 0.5 else -1
            if code == 31:
                step = -1
            if code == 0:
                step = 1
        code_new = code + step
        residue = gain * (vin - (code_new - 15.5) * STAGE_LSB)
        conversions.append(Conversion(vin=vin, code=code, code_new=code_new, residue=residue))
    return conversions


def test_ideal_stage_reconstructs_exactly():
    conversions = ideal_stage()
    assert error_lsb(conversions) == pytest.approx(0.0, abs=1e-9)
    assert gain_error_pct(conversions) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_sees_a_low_gain():
    conversions = ideal_stage(gain=7.76)
    gain, _ = fit_gain(conversions)
    assert gain == pytest.approx(7.76, rel=1e-9)
    assert gain_error_pct(conversions) == pytest.approx(3.0, abs=1e-6)


def test_residue_range_takes_both_dither_signs():
    # Each level sits a quarter LSB from its bin centre, so the worst sign gives 8 x 1.25 LSB
    for seed in (3, 4):
        assert residue_max_v(ideal_stage(seed=seed)) == pytest.approx(8 * 1.25 * STAGE_LSB, abs=1e-9)


def test_residue_range_sees_a_late_threshold_whatever_sign_was_drawn():
    # A threshold 25 mV late at codes 15 and 16 puts level 33 into code 15: with d = -1 its residue is 0.56 V
    conversions = ideal_stage()
    vin = level_volts(33)
    for step in (1, -1):
        wrong = Conversion(vin=vin, code=15, code_new=15 + step,
                           residue=8 * (vin - (15 + step - 15.5) * STAGE_LSB))
        trial = conversions[:33] + [wrong] + conversions[34:]
        assert residue_max_v(trial) > 0.55


def test_code_step_beyond_one_fails():
    conversions = ideal_stage()
    conversions[5] = Conversion(vin=conversions[5].vin, code=3, code_new=6, residue=0.0)
    with pytest.raises(RecordError):
        residue_max_v(conversions)


def test_levels_cover_every_index_once():
    measured = sequence()[4:]
    assert sorted(measured) == list(range(64))
    assert level_volts(0) == pytest.approx(-0.4921875)
    assert level_volts(63) == pytest.approx(0.4921875)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 1.2 0.1\n1 1.2\n")
    with pytest.raises(RecordError):
        read_table(path, 3)
    path.write_text("0 1.2 0.1\n")
    with pytest.raises(RecordError):
        read_table(path, 3, rows=2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("0 1.2 abc\n")
    with pytest.raises(RecordError):
        read_table(path, 3)
    with pytest.raises(RecordError):
        read_table(tmp_path / "absent.txt", 3)


def test_logic_levels_between_rails_fail():
    assert list(logic_bits([0.01, 1.19], 1.2)) == [0, 1]
    with pytest.raises(RecordError):
        logic_bits([0.6], 1.2)
    assert code_value([1, 0, 0, 1, 1]) == 19
