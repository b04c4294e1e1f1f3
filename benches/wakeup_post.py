#!/usr/bin/env python3
"""Wake-up bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.records import code_value, logic_bits, read_table  # noqa: E402
from newdip.wake import wake_figures  # noqa: E402

COLUMNS = 13


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    release_ns = float(os.environ.get("SIGNOFF_RELEASE_NS", "200"))
    print(f"wakeup post: reading {run_dir / 'wake_rows.txt'}")
    table = read_table(run_dir / "wake_rows.txt", COLUMNS, rows=20)

    # Decode each held conversion
    hold_ns, residues, signs, valid = [], [], [], []
    for row in table:
        bits = logic_bits(row[2:13], vdd)
        code, code_new = code_value(bits[0:5]), code_value(bits[5:10])
        hold_ns.append(row[0] * 1e9)
        residues.append(row[1])
        signs.append(code_new - code)
        valid.append(bool(bits[10]))
        print(f"  held at {row[0] * 1e9:7.1f} ns code {code:2d} code_new {code_new:2d} "
              f"residue {row[1]:+.4f} V valid {int(bits[10])}")

    wake_ns, unsettled = wake_figures(release_ns, hold_ns, residues, signs, valid)
    print(f"wake_ns = {wake_ns:.1f}")
    print(f"valid_unsettled = {unsettled}")


if __name__ == "__main__":
    main()
