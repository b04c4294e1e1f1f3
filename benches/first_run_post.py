#!/usr/bin/env python3
"""First-run residues and transfer plot."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.levels import (CONVERSION_NS, FIRST_START_NS, SETTLING, STAGE_LSB,  # noqa: E402
                           first_run_sequence, level_volts)
from newdip.records import RecordError, code_value, logic_bits, read_table  # noqa: E402
from newdip.residue import Conversion, error_lsb, fit_gain  # noqa: E402

# Columns of wrdata: time and value of each vector in turn
VECTORS = ["residue", "track", "vdd"] + [f"code{k}" for k in range(1, 6)] + [f"code_new{k}" for k in range(1, 6)]
HOLD_SEARCH_NS = 90.0
HELD_AFTER_NS = 0.02
CODE_AT_NS = 96.0


def load_waves(path):
    """Time and every vector of the wrdata file."""
    table = read_table(path, 2 * len(VECTORS))
    time = table[:, 0]
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(VECTORS)}


def falling_edge(time, wave, level, after):
    """First time after a given time at which a wave falls through a level."""
    index = np.nonzero((time[:-1] >= after) & (wave[:-1] >= level) & (wave[1:] < level))[0]
    if len(index) == 0:
        raise RecordError(f"no falling edge through {level:.3f} V after {after * 1e9:.1f} ns")
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def convert(time, waves, vdd):
    """Conversions of the measured levels, each held at the back-end's hold edge."""
    conversions = []
    for n, index in enumerate(first_run_sequence()):
        if n < len(SETTLING):
            continue
        start = (FIRST_START_NS + n * CONVERSION_NS) * 1e-9
        held_at = falling_edge(time, waves["track"], vdd / 2, start + HOLD_SEARCH_NS * 1e-9) + HELD_AFTER_NS * 1e-9
        code_at = start + CODE_AT_NS * 1e-9
        bits = logic_bits([np.interp(code_at, time, waves[name]) for name in VECTORS[3:]], vdd)
        conversions.append((index, Conversion(vin=level_volts(index), code=code_value(bits[:5]),
                                              code_new=code_value(bits[5:]),
                                              residue=float(np.interp(held_at, time, waves["residue"])))))
    return conversions


def plot_transfer(path, conversions, gain):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))

    # Draw the undithered residue and each level's dithered segment
    vin = np.linspace(-0.5, 0.5, 4001)
    code = np.clip(np.floor(vin / STAGE_LSB + 16), 0, 31)
    axes.plot(vin * 1e3, gain * (vin - (code - 15.5) * STAGE_LSB), color="0.75", linewidth=0.8,
              label="code without dither")
    for _, c in conversions:
        segment = c.vin + np.linspace(-0.5, 0.5, 11) * STAGE_LSB
        axes.plot(segment * 1e3, gain * (segment - (c.code_new - 15.5) * STAGE_LSB), color="tab:orange",
                  linewidth=1.2)
    axes.plot([c.vin * 1e3 for _, c in conversions], [c.residue for _, c in conversions], "o", markersize=4,
              color="tab:blue", label="held residue, dithered code")
    axes.legend(loc="upper center", fontsize=8)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("held residue (V)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"first run post: reading {run_dir / 'first_run_waves.txt'}")
    time, waves = load_waves(run_dir / "first_run_waves.txt")
    conversions = convert(time, waves, vdd)

    # Print each level with its codes and held residue
    gain, offset = fit_gain([c for _, c in conversions])
    print("level  input (mV)  code  code_new  residue (V)  ideal at gain 8 (V)")
    for index, c in conversions:
        ideal = 8 * (c.vin - (c.code_new - 15.5) * STAGE_LSB)
        print(f"{index:5d}  {c.vin * 1e3:10.2f}  {c.code:4d}  {c.code_new:8d}  {c.residue:+11.4f}  {ideal:+19.4f}")

    plot_transfer(run_dir / "first_run_transfer.png", conversions, gain)
    print(f"first run post: wrote {run_dir / 'first_run_transfer.png'}")
    print(f"fitted gain {gain:.4f}, offset {offset * 1e3:.3f} mV")
    print(f"error_lsb = {error_lsb([c for _, c in conversions]):.4f}")


if __name__ == "__main__":
    main()
