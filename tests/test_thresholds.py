"""Threshold bench levels, row decoding and attenuation, and the settling fixture."""

import sys
from pathlib import Path

import numpy as np
import pytest

from newdip.levels import STAGE_LSB, THRESHOLD_SETTLING, threshold_sequence
from newdip.records import RecordError
from newdip.residue import (decode_rows, error_at_lsb, ideal_code, input_slope, msb_attenuation, residue_max_v,
                            settling_ns, strobe_kick_lsb)

ROOT = Path(__file__).resolve().parents[1]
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


def test_strobe_kick_in_input_lsb():
    # 0.61 x 3.125 mV left at the top plates is 0.1 LSB at the input
    pairs = [(0.2, 0.2 + 0.61 * 3.125e-3), (0.01, 0.01)]
    assert strobe_kick_lsb(pairs, 0.61) == pytest.approx(0.1, rel=1e-9)
    assert strobe_kick_lsb(list(reversed(pairs)), 0.61) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(RecordError):
        strobe_kick_lsb([], 0.61)
    with pytest.raises(RecordError):
        strobe_kick_lsb(pairs, 0.0)


def exponential_step(step_lsb, tau_ns, slope, dwell_ns=10.0, edge_ns=5.0, points=20001):
    """A node that settles exponentially onto its final value after an edge."""
    time = np.linspace(0.0, (edge_ns + dwell_ns) * 1e-9, points)
    after = np.clip(time - edge_ns * 1e-9, 0.0, None)
    wave = 0.02 + slope * step_lsb * STAGE_LSB * (1 - np.exp(-after / (tau_ns * 1e-9)))
    return time, wave, edge_ns * 1e-9, (edge_ns + dwell_ns - 0.1) * 1e-9


def test_settling_time_of_an_exponential():
    # 8 LSB left at the edge falls to 0.1 LSB after tau ln 80, whatever the node's gain
    for slope in (0.56, 3.2, -0.56):
        time, wave, edge, end = exponential_step(8.0, 0.25, slope)
        assert settling_ns(time, wave, edge, end, slope) == pytest.approx(0.25 * np.log(80), abs=2e-3)
    time, wave, edge, end = exponential_step(-2.0, 0.4, 0.56)
    assert settling_ns(time, wave, edge, end, 0.56) == pytest.approx(0.4 * np.log(20), abs=2e-3)
    assert error_at_lsb(time, wave, edge, end, 0.56, 0.4) == pytest.approx(2.0 * np.exp(-1), abs=1e-3)


def test_settling_time_of_a_step_already_within_the_limit():
    time, wave, edge, end = exponential_step(0.05, 0.25, 0.56)
    assert settling_ns(time, wave, edge, end, 0.56) == 0.0


def test_settling_takes_the_last_excursion():
    # A kick 3 ns after the edge counts, though the node was within the limit before it
    time, wave, edge, end = exponential_step(8.0, 0.25, 0.56)
    kick = (time > edge + 3e-9) & (time < edge + 3.2e-9)
    wave = wave.copy()
    wave[kick] += 0.56 * 0.5 * STAGE_LSB
    assert settling_ns(time, wave, edge, end, 0.56) == pytest.approx(3.2, abs=2e-3)


def test_settling_refuses_a_node_that_never_settles():
    time, wave, edge, end = exponential_step(8.0, 2.0, 0.56)
    with pytest.raises(RecordError):
        settling_ns(time, wave, edge, end, 0.56)


def test_settling_refuses_a_truncated_waveform():
    time, wave, edge, end = exponential_step(8.0, 0.25, 0.56)
    keep = time < end - 1e-9
    with pytest.raises(RecordError):
        settling_ns(time[keep], wave[keep], edge, end, 0.56)
    with pytest.raises(RecordError):
        settling_ns(time, wave, edge, end, 0.0)


def test_input_slope_of_settled_values():
    remainders = np.array([-0.25, 0.25, 7.75, -3.75]) * STAGE_LSB
    assert input_slope(remainders, 0.001 + 0.56 * remainders) == pytest.approx(0.56, rel=1e-9)
    with pytest.raises(RecordError):
        input_slope([0.01], [0.005])
    with pytest.raises(RecordError):
        input_slope([0.01, 0.01], [0.005, 0.006])


def test_settling_sources_are_the_plans():
    sys.path.insert(0, str(ROOT / "benches" / "review"))
    from make_fixture_sources import SETTLING_FILE, search_codes, settling_plan, settling_sources

    assert (ROOT / SETTLING_FILE).read_text() == settling_sources()

    # Each measured level ends one update 0.25 LSB from its threshold
    assert search_codes(7.75 * STAGE_LSB) == (16, 24, 20, 22, 23)
    assert search_codes(-7.75 * STAGE_LSB) == (16, 8, 12, 10, 9)
    sizes = set()
    for conversion in settling_plan()[3:]:
        near = [u for u in range(5) if abs(conversion.remainder(u)) < 0.3 * STAGE_LSB]
        assert len(near) == 1
        assert abs(conversion.remainder(near[0])) == pytest.approx(0.25 * STAGE_LSB)
        if near[0]:
            sizes.add((abs(conversion.codes[near[0]] - conversion.codes[near[0] - 1]),
                       conversion.codes[near[0]] > conversion.codes[near[0] - 1]))
    assert sizes == {(size, up) for size in (8, 4, 2, 1) for up in (True, False)}
