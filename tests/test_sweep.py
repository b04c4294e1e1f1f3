"""Threshold sweep levels, slices and decisions."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from newdip.levels import STAGE_LSB
from newdip.records import RecordError
from newdip.residue import Conversion, ideal_code
from newdip.sweep import (RESIDUE_RANGE_V, SWEEP_SLICES, SWEEP_STEP, judge, settling_inputs, sweep_levels,
                          sweep_order, sweep_slices, threshold_volts, wrong_thresholds)

ROOT = Path(__file__).resolve().parents[1]
GAIN = 8.0


def converted(level, code, step):
    """Conversion of an ideal amplifier after the decision code and the dither step."""
    residue = GAIN * (level.vin - (code + step - 15.5) * STAGE_LSB)
    return Conversion(vin=level.vin, code=code, code_new=code + step, residue=residue)


def inward(code, sign):
    return -1 if code == 31 else 1 if code == 0 else sign


def test_two_levels_two_millivolts_beside_every_threshold():
    levels = sweep_levels()
    assert len(levels) == 62
    assert threshold_volts(1) == pytest.approx(-15 * STAGE_LSB)
    assert threshold_volts(31) == pytest.approx(15 * STAGE_LSB)
    for code in range(1, 32):
        pair = [level for level in levels if level.code == code]
        assert [level.side for level in pair] == [-1, 1]
        assert [level.vin - threshold_volts(code) for level in pair] == pytest.approx([-SWEEP_STEP, SWEEP_STEP])
        assert [level.expected for level in pair] == [code - 1, code]
        assert [ideal_code(level.vin) for level in pair] == [code - 1, code]


def test_order_visits_every_level_once_and_jumps():
    order = sweep_order()
    assert sorted(order, key=lambda level: level.vin) == sweep_levels()
    jumps = [abs(second.vin - first.vin) for first, second in zip(order, order[1:])]
    assert min(jumps) > 0.1


@pytest.mark.parametrize("slices", [1, 2, 3, 4, 31])
def test_slices_are_equal_and_cover_the_order(slices):
    parts = sweep_slices(slices)
    assert len(parts) == slices
    assert len({len(part) for part in parts}) == 1
    flat = [level for part in parts for level in part]
    assert set(flat) == set(sweep_order())
    assert flat[:62] == sweep_order()


def test_ideal_stage_decides_every_threshold_in_range():
    levels = sweep_order()
    for sign in (1, -1):
        conversions = [converted(level, level.expected, inward(level.expected, sign)) for level in levels]
        decisions = judge(levels, conversions, GAIN)
        assert wrong_thresholds(decisions) == []
        assert all(d.in_range for d in decisions)
        # 2 mV inside a bin's edge, the worst sign leaves 1.5 LSB less 2 mV
        assert max(d.worst for d in decisions) == pytest.approx(GAIN * (1.5 * STAGE_LSB - SWEEP_STEP))


def test_a_wrong_decision_at_two_millivolts_stays_in_range():
    levels = sweep_order()
    above = next(level for level in levels if level.code == 16 and level.side > 0)
    conversions = [converted(level, level.expected, 1) for level in levels]
    at = levels.index(above)
    conversions[at] = converted(above, 15, 1)
    decisions = judge(levels, conversions, GAIN)
    assert wrong_thresholds(decisions) == [16]
    wrong = decisions[at]
    assert wrong.wrong and wrong.dither == 1
    assert wrong.worst == pytest.approx(GAIN * (1.5 * STAGE_LSB + SWEEP_STEP))
    assert wrong.in_range


def test_a_decision_two_codes_off_leaves_the_range():
    levels = sweep_order()
    below = next(level for level in levels if level.code == 20 and level.side < 0)
    conversions = [converted(level, level.expected, 1) for level in levels]
    at = levels.index(below)
    conversions[at] = converted(below, 21, -1)
    decisions = judge(levels, conversions, GAIN)
    assert wrong_thresholds(decisions) == [20]
    assert decisions[at].worst > RESIDUE_RANGE_V
    assert not decisions[at].in_range


def test_judging_refuses_conversions_of_other_levels():
    levels = sweep_order()
    conversions = [converted(level, level.expected, 1) for level in levels]
    with pytest.raises(RecordError):
        judge(levels, conversions[:-1], GAIN)
    with pytest.raises(RecordError):
        judge(levels, conversions[1:] + conversions[:1], GAIN)


def test_generated_sources_select_each_slice(tmp_path):
    target = tmp_path / "levels.inc"
    subprocess.run([sys.executable, str(ROOT / "benches/review/make_sweep_levels.py"), str(target)],
                   check=True, capture_output=True, text=True)
    text = target.read_text()
    count = len(settling_inputs()) + len(sweep_slices(SWEEP_SLICES)[0])
    assert re.search(rf"^\.param sweep_conversions = {count}$", text, re.M)
    params = dict(re.findall(r"^\.param (sweep_in_\d+) = (.*)$", text, re.M))
    assert len(params) == count
    for n, levels in enumerate(zip(*sweep_slices(SWEEP_SLICES)), start=len(settling_inputs())):
        values = [float(v) for v in re.findall(r"-?\d+\.\d+", params[f"sweep_in_{n}"])]
        assert values == pytest.approx([level.vin for level in levels], abs=1e-9)
    for side in ("p", "n"):
        assert text.count(f"sweep_in_{count - 1}/2") >= 2
        assert f"vin_{side}_source vin_{side}_source 0 pwl(" in text
