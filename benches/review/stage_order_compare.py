#!/usr/bin/env python3
"""Shuffled-order stage runs at each corner."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from newdip.records import RecordError, read_table  # noqa: E402
from newdip.simulate import read_prints  # noqa: E402

ROWS = 68
FIGURES = ("code_errors", "dither_mismatches", "error_lsb", "residue_max_v", "gain_error_pct", "hold_step_mv")
# ngspice prints its rusage totalcputime under either label
CPU_LINE = re.compile(r"Total (?:CPU|elapsed) time \(seconds\) = ([0-9.]+)")


def corner_result(folder):
    """Whether the run ended, its figures and its CPU seconds."""
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing, so the corner was not run")
    text = log.read_text(errors="replace")
    stopped = [line.strip() for line in text.splitlines() if "timestep too small" in line.lower()]
    try:
        read_table(folder / "stage_rows.txt", 16, rows=ROWS)
        ended = not stopped
    except RecordError:
        ended = False
    post = folder / "post.log"
    figures = read_prints(post) if post.is_file() else {}
    cpu = CPU_LINE.findall(text)
    return ended, stopped, figures, float(cpu[-1]) if cpu else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="signoff sim output folder of the stage_order bench")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    # Print each corner's figures
    failures = 0
    print("corner, ended, wrong codes, dither mismatches, error_lsb, residue_max_v, gain_error_pct, "
          "hold_step_mv, run time s")
    for corner in arguments.corners:
        folder = arguments.runs / "spec" / "stage_order" / corner
        try:
            ended, stopped, figures, cpu = corner_result(folder)
        except RecordError as error:
            print(f"  {corner}: {error}")
            failures += 1
            continue
        values = [figures.get(name) for name in FIGURES]
        text = " ".join("none" if v is None else f"{v:g}" for v in values)
        print(f"  {corner} ended {'yes' if ended else 'no'} {text} {'none' if cpu is None else f'{cpu:.0f}'}")
        for line in stopped:
            print(f"    {line}")
        if not ended or None in values or values[0] or values[1]:
            failures += 1
    print(f"stage_order_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
