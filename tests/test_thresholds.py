"""Threshold bench levels, row decoding and attenuation."""

import numpy as np
import pytest

from newdip.levels import STAGE_LSB, THRESHOLD_SETTLING, threshold_sequence
from newdip.records import RecordError
from newdip.residue import decode_rows, ideal_code, msb_attenuation, residue_max_v, strobe_settling_lsb

VDD = 1.2


def bits(code):
    return [(code >> (4 - k)) & 1 for k in range(5)]


def row(number, code, code_new, residue, sample=VDD):
    levels = [VDD * b for b in bits(code) + bits(code_new)] + [0.0, 0.0]
    return [number, sample, residue, residue] + levels


def ideal_rows(inputs, signs):
    """Rows of an ideal stage at gain 8, with the inward flip at the end codes."""
    rows = []
    for number, (vin, sign) in enumerate(zip(inputs, signs)):
        code = ideal_code(vin)
        step = -1 if code == 31 else 1 if code == 0 else sign
        residue = 8 * (vin - (code + step - 15.5) * STAGE_LSB)
        rows.append(row(number, code, code + step, residue))
    return np.array(rows)


def test_levels_sit_next_to_thresholds_on_both_sides():
    measured = threshold_sequence()[len(THRESHOLD_SETTLING):]
    targets = [-15 * STAGE_LSB, 0.0, 15 * STAGE_LSB]
    for target in targets:
        near = [vin - target for vin in measured if abs(vin - target) < 0.1e-3]
        assert min(near) < 0 < max(near)
    for end in (-0.5, 0.5):
        assert any(0 < (end - vin) * np.sign(end) < 0.1e-3 for vin in measured)


def test_ideal_code_at_the_thresholds():
    step = 0.05e-3
    assert [ideal_code(v) for v in (-step, step)] == [15, 16]
    assert [ideal_code(v) for v in (15 * STAGE_LSB - step, 15 * STAGE_LSB + step)] == [30, 31]
    assert [ideal_code(v) for v in (-15 * STAGE_LSB - step, -15 * STAGE_LSB + step)] == [0, 1]
    assert [ideal_code(v) for v in (-0.4999, 0.4999)] == [0, 31]


def test_decoded_ideal_stage_reaches_one_and_a_half_lsb():
    # 0.05 mV inside a bin's edge the undithered residue is half an LSB less 0.05 mV, and the worst sign adds an LSB
    inputs = threshold_sequence()[len(THRESHOLD_SETTLING):]
    for signs in ([1] * len(inputs), [-1] * len(inputs)):
        conversions, amplifier = decode_rows(ideal_rows(inputs, signs), inputs, VDD)
        assert [c.code for c in conversions] == [ideal_code(v) for v in inputs]
        assert amplifier == [c.residue for c in conversions]
        assert residue_max_v(conversions) == pytest.approx(8 * (1.5 * STAGE_LSB - 0.05e-3), abs=1e-9)


def test_decoding_refuses_garbled_rows():
    inputs = threshold_sequence()
    table = ideal_rows(inputs, [1] * len(inputs))
    with pytest.raises(RecordError):
        decode_rows(table[:-1], inputs, VDD)
    late = table.copy()
    late[3, 1] = 0.0
    with pytest.raises(RecordError):
        decode_rows(late, inputs, VDD)
    between = table.copy()
    between[5, 6] = VDD / 2
    with pytest.raises(RecordError):
        decode_rows(between, inputs, VDD)


def test_attenuation_of_the_first_step():
    inputs = [0.05e-3, 0.3, -0.05e-3]
    tops = [(0.00003, 0.61 * 0.25 + 0.00003), (0.18, 0.10), (-0.00003, -0.61 * 0.25 - 0.00003)]
    assert msb_attenuation(inputs, tops) == pytest.approx(0.61, abs=1e-9)
    with pytest.raises(RecordError):
        msb_attenuation([0.3], [(0.18, 0.10)])
    with pytest.raises(RecordError):
        msb_attenuation([0.0], [(0.0, 0.5)])


def test_strobe_settling_in_input_lsb():
    # 0.61 x 3.125 mV left at the top plates is 0.1 LSB at the input
    pairs = [(0.2, 0.2 + 0.61 * 3.125e-3), (0.01, 0.01)]
    assert strobe_settling_lsb(pairs, 0.61) == pytest.approx(0.1, rel=1e-9)
    assert strobe_settling_lsb(list(reversed(pairs)), 0.61) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(RecordError):
        strobe_settling_lsb([], 0.61)
    with pytest.raises(RecordError):
        strobe_settling_lsb(pairs, 0.0)
