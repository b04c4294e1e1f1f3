#!/usr/bin/env python3
"""Threshold bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.levels import THRESHOLD_SETTLING, threshold_sequence  # noqa: E402
from newdip.records import read_table  # noqa: E402
from newdip.residue import (decode_rows, fit_gain, ideal_code, msb_attenuation, residue_max_v,  # noqa: E402
                            strobe_kick_lsb)

COLUMNS = 16
STROBES = 5


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"thresholds post: reading {run_dir / 'threshold_rows.txt'}")
    inputs = threshold_sequence()
    table = read_table(run_dir / "threshold_rows.txt", COLUMNS, rows=len(inputs))
    tops = read_table(run_dir / "top_plates.txt", 4, rows=STROBES * len(inputs))
    conversions, _ = decode_rows(table, inputs, vdd)

    # Keep the conversions after settling
    skip = len(THRESHOLD_SETTLING)
    measured = conversions[skip:]
    gain, offset = fit_gain(measured)

    # Print every level with its ideal code
    print("level, code, ideal code, dithered code, residue")
    wrong = 0
    for c in measured:
        expected = ideal_code(c.vin)
        wrong += c.code != expected
        print(f"  vin {c.vin * 1e3:+9.3f} mV code {c.code:2d} ideal {expected:2d} "
              f"code_new {c.code_new:2d} residue {c.residue:+.4f} V")

    # Refer the top plates' move while each strobe is high to the input
    # The latch kicks back through the preamp then, so this is no settling figure. The
    # settling fixture of benches/review/settling.sp holds the latch's clock low for that.
    strobes = tops[skip * STROBES:]
    pairs = [(row[2], row[3]) for row in strobes]
    first_two = [(pairs[k], pairs[k + 1]) for k in range(0, len(pairs), STROBES)]
    attenuation = msb_attenuation(inputs[skip:], [(first[0], second[0]) for first, second in first_two])

    print(f"fitted gain {gain:.4f}, offset {offset * 1e3:.3f} mV")
    print(f"wrong_decisions = {wrong}")
    print(f"attenuation = {attenuation:.4f}")
    print(f"strobe_kick_lsb = {strobe_kick_lsb(pairs, attenuation):.4f}")
    print(f"residue_max_v = {residue_max_v(measured):.4f}")


if __name__ == "__main__":
    main()
