#!/usr/bin/env python3
"""Stage figures of the 64 levels in a shuffled order."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import stage_post  # noqa: E402
from newdip.levels import LEVELS, SETTLING, read_order  # noqa: E402
from newdip.model import lfsr_signs  # noqa: E402
from newdip.residue import ideal_code  # noqa: E402
from newdip.simulate import ROOT  # noqa: E402

LEVEL_FILE = ROOT / "build/review/stage_order_levels.inc"


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # Take the order that the deck converted
    print(f"stage order post: reading the level order from {LEVEL_FILE}")
    levels = read_order(LEVEL_FILE)
    if sorted(levels[len(SETTLING):]) != list(range(LEVELS)):
        raise SystemExit("stage order post: the level file does not hold each level once")

    # Print the stage bench's figures for this order
    stage_post.main(levels)
    _, conversions, _ = stage_post.load(run_dir, vdd, levels)
    measured = conversions[len(SETTLING):]

    # Check every code against an ideal search
    # Each level lies a quarter LSB from its nearest threshold, so the code is not in doubt.
    wrong = [c for c in measured if c.code != ideal_code(c.vin)]
    for c in wrong:
        print(f"  vin {c.vin * 1e3:8.2f} mV code {c.code} against {ideal_code(c.vin)}")

    # Check the dither signs against the logic's sequence from reset
    signs = lfsr_signs(len(conversions))[len(SETTLING):]
    mismatches = sum(1 for c, sign in zip(measured, signs)
                     if 0 < c.code < 31 and c.code_new - c.code != sign)
    print(f"conversions = {len(conversions)}")
    print(f"code_errors = {len(wrong)}")
    print(f"dither_mismatches = {mismatches}")


if __name__ == "__main__":
    main()
