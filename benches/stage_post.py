#!/usr/bin/env python3
"""Stage bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.levels import SETTLING, level_volts, sequence  # noqa: E402
from newdip.records import read_table  # noqa: E402
from newdip.residue import (decode_rows, error_lsb, fit_gain, gain_error_pct,  # noqa: E402
                            reconstruction_errors, residue_max_v)

COLUMNS = 16


def load(run_dir, vdd, levels=None):
    if levels is None:
        levels = sequence()
    table = read_table(run_dir / "stage_rows.txt", COLUMNS, rows=len(levels))
    conversions, amplifier = decode_rows(table, [level_volts(index) for index in levels], vdd)
    return levels, conversions, amplifier


def plot_errors(path, conversions, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = sorted(range(len(conversions)), key=lambda i: conversions[i].vin)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot([conversions[i].vin * 1e3 for i in order], [errors[i] * 1024 for i in order], "o-", markersize=3)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("reconstruction error (10-bit LSB)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(levels=None):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"stage post: reading {run_dir / 'stage_rows.txt'}")
    levels, conversions, amplifier = load(run_dir, vdd, levels)

    # Keep the measured conversions after settling
    skip = len(SETTLING)
    measured = conversions[skip:]
    gain, offset = fit_gain(measured)
    errors = reconstruction_errors(measured, gain, offset)

    # Print every level, ends first
    by_level = {levels[skip + i]: i for i in range(len(measured))}
    print("levels 0 to 2 and 61 to 63 (DR1)")
    for index in (0, 1, 2, 61, 62, 63):
        c = measured[by_level[index]]
        print(f"  level {index:2d} vin {c.vin * 1e3:8.2f} mV code {c.code:2d} code_new {c.code_new:2d} "
              f"residue {c.residue:+.4f} V")
    print("every level: input, codes, residue, amplifier 0.2 ns before R_19, error")
    for index in sorted(by_level):
        i = by_level[index]
        c = measured[i]
        print(f"  level {index:2d} vin {c.vin * 1e3:8.2f} mV code {c.code:2d} code_new {c.code_new:2d} "
              f"residue {c.residue:+.4f} V amplifier {amplifier[skip + i]:+.4f} V "
              f"error {errors[i] * 1024:+.3f} LSB")

    code31 = [c.vin for c in measured if c.code == 31]
    droop = max(abs(amplifier[skip + i] - measured[i].residue) for i in range(len(measured)))

    plot_errors(run_dir / "stage_error.png", measured, errors)
    print(f"fitted gain {gain:.4f}, offset {offset * 1e3:.3f} mV")
    print(f"residue_max_v = {residue_max_v(measured):.4f}")
    print(f"error_lsb = {error_lsb(measured):.4f}")
    print(f"gain_error_pct = {gain_error_pct(measured):.3f}")
    print(f"hold_step_mv = {droop * 1e3:.3f}")
    if code31:
        print(f"first_code31_mv = {min(code31) * 1e3:.2f}")


if __name__ == "__main__":
    main()
