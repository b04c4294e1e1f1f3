#!/usr/bin/env python3
"""Threshold sweep review figures."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from newdip.levels import THRESHOLD_SETTLING  # noqa: E402
from newdip.records import RecordError, read_table  # noqa: E402
from newdip.residue import decode_rows, fit_gain  # noqa: E402
from newdip.sweep import (RESIDUE_RANGE_V, SWEEP_SLICES, judge, settling_inputs, sweep_slices,  # noqa: E402
                          wrong_thresholds)

SOURCES = Path("build/review/threshold_sweep_levels.inc")
COLUMNS = 16


def check_sources():
    """The generated sources must hold the slices that this script expects."""
    if not SOURCES.is_file():
        raise RecordError(f"{SOURCES} is missing")
    text = SOURCES.read_text()
    for number, levels in enumerate(sweep_slices(SWEEP_SLICES)):
        listed = re.search(rf"^\* Slice {number} \(mV\): (.*)$", text, re.M)
        expected = " ".join(f"{level.vin * 1e3:.2f}" for level in levels)
        if not listed or listed.group(1) != expected:
            raise RecordError(f"{SOURCES} does not list slice {number} as expected")


def slice_folder(runs, corner, number):
    """Run folder of one slice, whichever way the parameter's value was written."""
    found = [path for path in (runs / "spec/threshold_sweep").glob(f"{corner}_slice_*")
             if re.fullmatch(rf"{corner}_slice_{number}(\.0+)?", path.name)]
    if len(found) != 1:
        raise RecordError(f"{len(found)} run folders for slice {number} at {corner} in {runs}")
    return found[0]


def run_vdd(folder):
    """Supply of a run, from the deck that signoff wrote."""
    deck = folder / "run.sp"
    found = re.search(r"^\.param vdd=(\S+)", deck.read_text(), re.M) if deck.is_file() else None
    if not found:
        raise RecordError(f"no supply in {deck}")
    return float(found.group(1))


def corner_decisions(runs, corner):
    """Decisions of every slice at one corner, with the residue gain fitted over all of them."""
    settling = settling_inputs()
    measured = []
    for number, levels in enumerate(sweep_slices(SWEEP_SLICES)):
        folder = slice_folder(runs, corner, number)
        print(f"{corner}: reading slice {number} from {folder}", flush=True)
        inputs = settling + [level.vin for level in levels]
        table = read_table(folder / "sweep_rows.txt", COLUMNS, rows=len(inputs))
        conversions, _ = decode_rows(table, inputs, run_vdd(folder))
        measured.append((levels, conversions[len(THRESHOLD_SETTLING):]))
    gain, offset = fit_gain([c for _, conversions in measured for c in conversions])
    decisions = []
    for levels, conversions in measured:
        decisions += judge(levels, conversions, gain)
    return decisions, gain, offset


def report(corner, decisions, gain, offset):
    """Print every level next to its threshold; return whether every residue stays in range."""
    print(f"{corner}: fitted gain {gain:.4f}, offset {offset * 1e3:.3f} mV")
    print(f"{corner}: threshold, level, expected code, code, code_new, dither, residue, worst residue over both signs")
    ordered = sorted(decisions, key=lambda d: (d.level.code, d.level.side, d.level.vin))
    for d in ordered:
        notes = (["WRONG"] if d.wrong else []) + (["residue in range"] if d.wrong and d.in_range else [])
        notes += [] if d.in_range else ["OUT OF RANGE"]
        mark = "  " + ", ".join(notes) if notes else ""
        print(f"  c {d.level.code:2d} {'below' if d.level.side < 0 else 'above'} "
              f"vin {d.level.vin * 1e3:+8.2f} mV expected {d.level.expected:2d} code {d.code:2d} "
              f"code_new {d.code_new:2d} dither {d.dither:+d} residue {d.residue:+.4f} V "
              f"worst {d.worst:.4f} V{mark}")
    wrong = wrong_thresholds(decisions)
    outside = [d for d in decisions if not d.in_range]
    worst = max(d.worst for d in decisions)
    print(f"{corner}: thresholds decided wrongly: {' '.join(map(str, wrong)) if wrong else 'none'}")
    print(f"{corner}: wrong decisions {sum(d.wrong for d in decisions)} of {len(decisions)}, "
          f"residues beyond {RESIDUE_RANGE_V} V: {len(outside)}")
    print(f"sweep_wrong_decisions = {sum(d.wrong for d in decisions)}")
    print(f"sweep_residue_max_v = {worst:.4f}")
    return not outside


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["slow"])
    parser.add_argument("--runs", default="build/signoff/review.sim.threshold_sweep",
                        help="the --out folder of the signoff sim run")
    args = parser.parse_args()
    runs = Path(args.runs)
    held = True
    try:
        check_sources()
        for corner in args.corners:
            decisions, gain, offset = corner_decisions(runs, corner)
            held = report(corner, decisions, gain, offset) and held
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
