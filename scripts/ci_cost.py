#!/usr/bin/env python3
"""CPU time of the simulations in signoff's run folders."""

import sys
from collections import defaultdict
from pathlib import Path


# Files that open and close a run: a deck and its log, or a command bench's command line and log
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder, first, last):
    """Wall time of one run, from the timestamps of the file that starts it and its log."""
    return max(0.0, (folder / last).stat().st_mtime - (folder / first).stat().st_mtime)


def main():
    roots = [Path(argument) for argument in sys.argv[1:]] or [Path("build/signoff")]
    totals = defaultdict(float)
    counts = defaultdict(int)
    longest = defaultdict(float)

    # Add up every run folder by configuration and bench
    for root in roots:
        if not root.is_dir():
            print(f"ci cost: {root} is missing", file=sys.stderr)
            return 1
        for first, last in RUN_FILES:
            for start in root.rglob(first):
                folder = start.parent
                if not (folder / last).is_file():
                    print(f"ci cost: {folder} has no {last}", file=sys.stderr)
                    return 1
                key = (folder.relative_to(root).parts[0], folder.parent.name)
                seconds = run_seconds(folder, first, last)
                totals[key] += seconds
                counts[key] += 1
                longest[key] = max(longest[key], seconds)

    if not totals:
        print("ci cost: no run folders found", file=sys.stderr)
        return 1

    # Report the benches, the most costly first
    print(f"{'folder':<28} {'bench':<22} {'runs':>5} {'CPU s':>9} {'longest s':>10}")
    for key in sorted(totals, key=totals.get, reverse=True):
        print(f"{key[0]:<28} {key[1]:<22} {counts[key]:>5} {totals[key]:>9.0f} {longest[key]:>10.0f}")
    print(f"simulation CPU: {sum(totals.values()) / 60:.1f} minutes in {sum(counts.values())} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
