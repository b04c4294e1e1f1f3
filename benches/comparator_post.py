#!/usr/bin/env python3
"""Comparator offset from the bench's ramps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.comparator import ramp_offset  # noqa: E402
from newdip.records import read_table  # noqa: E402

STROBES = 121


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"comparator post: reading the ramps in {run_dir}")
    up = read_table(run_dir / "ramp_up.txt", 2, rows=STROBES)
    down = read_table(run_dir / "ramp_down.txt", 2, rows=STROBES)
    offset = ramp_offset(up[:, 0], up[:, 1].astype(int), down[:, 0], down[:, 1].astype(int))
    print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    main()
