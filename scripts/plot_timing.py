#!/usr/bin/env python3
"""Timing diagram of one conversion from the RTL in Icarus."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/timing_tb.sv", "rtl/newdip_sar.sv", "rtl/newdip_dpcsn.sv", "rtl/newdip_lfsr.sv",
           "rtl/newdip_clock_gate.sv"]
TRACES = ["clk", "sample", "en", "comp_clk", "term", "amp_rst", "amp", "hold"]
PERIOD_NS = 5.0


def simulate(build):
    """Rows of (time, values) printed by the timing bench."""
    build.mkdir(parents=True, exist_ok=True)
    program = build / "timing.vvp"
    print("timing: compiling the timing bench")
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in SOURCES],
                   check=True)
    print("timing: running one conversion in Icarus")
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    lines = [line.split() for line in output.splitlines() if line and line[0].isdigit()]
    header = "time clk sample en comp_clk term amp amp_rst hold dacn".split()
    if not lines or any(len(fields) != len(header) for fields in lines):
        raise SystemExit("timing: the bench printed no rows or a garbled one")
    return [{name: float(value) for name, value in zip(header, fields)} for fields in lines]


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = rows[0]["time"]
    time = [row["time"] - start for row in rows]
    figure, axes = plt.subplots(figsize=(8, 4.2))

    # Draw each signal as a step trace, top to bottom
    for k, name in enumerate(TRACES):
        base = (len(TRACES) - k) * 1.5
        axes.step(time, [base + 0.9 * row[name] for row in rows], where="post", linewidth=1)
        axes.text(-1.0, base + 0.3, name, ha="right", va="center", fontsize=8)

    # Write the DAC code under its trace at every change
    axes.text(-1.0, 0.3, "dacn", ha="right", va="center", fontsize=8)
    previous = None
    for t, row in zip(time, rows):
        if row["en"] and row["dacn"] != previous:
            axes.text(t + 0.2, 0.3, f"{int(row['dacn'])}", fontsize=7, va="center")
            previous = row["dacn"]

    # Mark the rising edges R_0 to R_19
    for k in range(20):
        axes.axvline(k * PERIOD_NS, color="0.85", linewidth=0.6, zorder=0)
        if k % 2 == 0 or k in (3, 9, 19):
            axes.text(k * PERIOD_NS, len(TRACES) * 1.5 + 1.3, f"R{k}", ha="center", fontsize=7)
    axes.set_xlim(-0.5, 20 * PERIOD_NS)
    axes.set_ylim(-0.2, len(TRACES) * 1.5 + 1.7)
    axes.set_yticks([])
    axes.set_xlabel("time from R_0 (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "plots" / "conversion_timing.png"
    rows = simulate(ROOT / "build" / "logic")
    plot(rows, target)
    print(f"timing: wrote {target}")


if __name__ == "__main__":
    main()
