#!/usr/bin/env python3
"""Forced-code fixture review figures."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from newdip.levels import STAGE_LSB, level_volts  # noqa: E402
from newdip.records import RecordError, read_table  # noqa: E402

RUNS = Path("build/signoff/review.sim.{bench}/spec/{bench}/{corner}/fixture_rows.txt")
SOURCES = Path("build/review/fixture_sources.inc")
GAIN = 8
TEN_BIT_LSB = 1.0 / 1024


def levels_and_codes():
    """Levels and forced codes that the generator wrote into the sources."""
    if not SOURCES.is_file():
        raise RecordError(f"{SOURCES} is missing")
    text = SOURCES.read_text()
    levels = re.search(r"^\* Levels: (.*)$", text, re.M)
    codes = re.search(r"^\* Forced codes: (.*)$", text, re.M)
    if not levels or not codes:
        raise RecordError(f"{SOURCES} does not list its levels and codes")
    return [int(x) for x in levels.group(1).split()], [int(x) for x in codes.group(1).split()]


def held(bench, corner, rows):
    path = Path(str(RUNS).format(bench=bench, corner=corner))
    return read_table(path, 2, rows=rows)[:, 1]


def main():
    corners = sys.argv[1:] or ["typ"]
    worst = 0.0
    try:
        levels, codes = levels_and_codes()
        for corner in corners:
            with_preamp = held("fixture_preamp", corner, len(levels))
            bare = held("fixture_bare", corner, len(levels))

            # Compare the residues level by level, after the settling conversions
            print(f"{corner}: level, code, ideal, with and without the comparator (V), difference (LSB)")
            for k in range(3, len(levels)):
                ideal = GAIN * (level_volts(levels[k]) - (codes[k] - 15.5) * STAGE_LSB)
                difference = (with_preamp[k] - bare[k]) / GAIN / TEN_BIT_LSB
                worst = max(worst, abs(difference))
                print(f"  level {levels[k]:2d} code {codes[k]:2d} ideal {ideal:+.4f} "
                      f"with {with_preamp[k]:+.4f} without {bare[k]:+.4f} difference {difference:+.4f}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"preamp_effect_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
