#!/usr/bin/env python3
"""Back-end edge review figures."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from newdip.records import RecordError, read_table  # noqa: E402

RUNS = Path("build/signoff/review.sim.backend_edge/spec/backend_edge")
SHIFTS = ("-0.3", "0.0", "0.3")
SETTLING = 1
GAIN = 8
TEN_BIT_LSB = 1.0 / 1024


def held_values(corner, shift):
    """Held residues of one run, one a conversion."""
    path = RUNS / f"{corner}_backend_shift_ns_{shift}" / "edge_rows.txt"
    return read_table(path, 3, rows=8)[:, 2]


def main():
    corners = sys.argv[1:] or ["slow", "fast"]
    worst = 0.0
    try:
        for corner in corners:

            # Compare each shifted edge with the nominal one
            nominal = held_values(corner, "0.0")
            print(f"{corner}: held residue (V) for back-end edge shifts of {', '.join(SHIFTS)} ns")
            shifted = {shift: held_values(corner, shift) for shift in SHIFTS}
            for conversion in range(len(nominal)):
                values = "  ".join(f"{shifted[shift][conversion]:+.5f}" for shift in SHIFTS)
                print(f"  conversion {conversion}: {values}")
            # Skip the first conversion after power-on, whose residue is still moving
            for shift in ("-0.3", "0.3"):
                moved = max(abs(shifted[shift] - nominal)[SETTLING:]) / GAIN / TEN_BIT_LSB
                worst = max(worst, moved)
                print(f"  largest move at {shift} ns after conversion 0: {moved:.4f} LSB (10-bit, input-referred)")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"backend_edge_move_lsb = {worst:.4f}")
    return 0 if worst < 0.1 else 1


if __name__ == "__main__":
    sys.exit(main())
