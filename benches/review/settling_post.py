#!/usr/bin/env python3
"""Settling fixture figures."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "review"))

from make_fixture_sources import (DWELL_NS, SETTLING_FILE, SETTLING_WARMUP_LSB, UPDATES,  # noqa: E402
                                  settling_plan, settling_sources)
from newdip.fixtures import EDGE_NS  # noqa: E402
from newdip.levels import STAGE_LSB  # noqa: E402
from newdip.records import RecordError, logic_bits, read_table  # noqa: E402
from newdip.residue import SETTLING_LIMIT_LSB, error_at_lsb, input_slope, settling_ns  # noqa: E402

COLUMNS = 6
NEAR_BALANCE_LSB = 0.5
PIN_MARGIN_NS = 0.2
REPORT_TIMES_NS = (1.0, 1.5, 2.0, 2.5)


def step_name(conversion, update):
    if update == 0:
        return "en, midscale"
    size = 1 << (4 - update)
    direction = "up" if conversion.codes[update] > conversion.codes[update - 1] else "down"
    return f"{size} LSB {direction}"


def check_pins(time, pins, vdd, conversion):
    """Check that dacn1 and dacn2 switch at the planned edges, so the plan fits the run."""
    for update, code in enumerate(conversion.codes):
        edge = conversion.update_time(update) * 1e-9
        for column, weight in enumerate((16, 8)):
            before, after = np.interp([edge - PIN_MARGIN_NS * 1e-9, edge + PIN_MARGIN_NS * 1e-9],
                                      time, pins[column])
            expected = 1 if code & weight else 0
            if logic_bits([after], vdd)[0] != expected:
                raise RecordError(f"dacn{column + 1} is not {expected} after the edge at {edge * 1e9:.3f} ns")
            if update == 0:
                continue
            previous = 1 if conversion.codes[update - 1] & weight else 0
            if logic_bits([before], vdd)[0] != previous:
                raise RecordError(f"dacn{column + 1} is not {previous} before the edge at {edge * 1e9:.3f} ns")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Check that the committed sources are the plan's
    sources = ROOT / SETTLING_FILE
    if not sources.is_file() or sources.read_text() != settling_sources():
        print(f"error: {SETTLING_FILE} is not the plan's; write it again with "
              f"benches/review/make_fixture_sources.py --settling {SETTLING_FILE}", file=sys.stderr)
        return 1

    # Read the waveforms and check the DAC pins' edges
    print(f"settling post: reading {run_dir / 'settling_wave.txt'}")
    try:
        wave = read_table(run_dir / "settling_wave.txt", COLUMNS)
        time, top, preamp = wave[:, 0], wave[:, 1], wave[:, 2]
        pins, vdd = wave[:, 3:5].T, float(wave[0, 5])
        measured = settling_plan()[len(SETTLING_WARMUP_LSB):]
        for conversion in measured:
            check_pins(time, pins, vdd, conversion)

        # Take the settled values just before each next update
        steps = []
        for conversion in measured:
            for update in range(UPDATES):
                edge = conversion.update_time(update) * 1e-9
                end = edge + (DWELL_NS - EDGE_NS / 2 - 0.1) * 1e-9
                steps.append((conversion, update, edge, end, conversion.remainder(update),
                              np.interp(end, time, top), np.interp(end, time, preamp)))

        # Refer both nodes to the stage input
        # The top plates are linear over every step. The preamp is fitted only where it
        # ends near balance, since it limits further out.
        attenuation = input_slope([s[4] for s in steps], [s[5] for s in steps])
        near = [s for s in steps if abs(s[4]) <= NEAR_BALANCE_LSB * STAGE_LSB]
        preamp_slope = input_slope([s[4] for s in near], [s[6] for s in near])
        if not 0 < attenuation <= 1:
            raise RecordError(f"top-plate attenuation {attenuation:.4f} outside (0, 1]")
        if preamp_slope <= 0:
            raise RecordError(f"the preamp's output falls as the input rises ({preamp_slope:.4f})")

        # Time every step on the top plates and the near-balance steps on the preamp's output
        print(f"time from the DAC pin's edge to {SETTLING_LIMIT_LSB} LSB, and the preamp's distance "
              "from its final value (LSB) at " + ", ".join(f"{t} ns" for t in REPORT_TIMES_NS))
        top_worst = preamp_worst = 0.0
        for conversion, update, edge, end, remainder, _, _ in steps:
            top_ns = settling_ns(time, top, edge, end, attenuation)
            top_worst = max(top_worst, top_ns)
            line = (f"  vin {conversion.vin / STAGE_LSB:+6.2f} LSB {step_name(conversion, update):13s} "
                    f"code {conversion.codes[update]:2d} remainder {remainder / STAGE_LSB:+6.2f} LSB "
                    f"top plates {top_ns:.3f} ns")
            if abs(remainder) <= NEAR_BALANCE_LSB * STAGE_LSB:
                preamp_ns = settling_ns(time, preamp, edge, end, preamp_slope)
                preamp_worst = max(preamp_worst, preamp_ns)
                left = " ".join(f"{error_at_lsb(time, preamp, edge, end, preamp_slope, t):+.3f}"
                                for t in REPORT_TIMES_NS)
                line += f" preamp {preamp_ns:.3f} ns, left {left}"
            print(line)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"attenuation = {attenuation:.4f}")
    print(f"preamp_gain = {preamp_slope / attenuation:.3f}")
    print(f"top_settling_ns = {top_worst:.3f}")
    print(f"preamp_settling_ns = {preamp_worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
