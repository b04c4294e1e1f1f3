#!/usr/bin/env python3
"""Wake-up bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.records import code_value, logic_bits, read_table  # noqa: E402
from newdip.wake import settled_from, settled_values, wake_figures  # noqa: E402

COLUMNS = 14


def plot_wake(path, release_ns, hold_ns, shares, valid):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    after = [hold - release_ns for hold in hold_ns]
    axes.axhspan(-1, 1, color="0.9", label="within 1% of settled")
    axes.plot(after, shares, "-", color="0.6", linewidth=0.8)
    for flag, marker, label in ((False, "x", "not valid"), (True, "o", "valid")):
        points = [(t, share) for t, share, v in zip(after, shares, valid) if v == flag]
        if points:
            axes.plot(*zip(*points), marker, markersize=4, linestyle="none", label=label)
    axes.set_xlabel("hold edge after pd falls (ns)")
    axes.set_ylabel("residue off settled (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    release_ns = float(os.environ.get("SIGNOFF_RELEASE_NS", "200"))
    print(f"wakeup post: reading {run_dir / 'wake_rows.txt'}")
    table = read_table(run_dir / "wake_rows.txt", COLUMNS, rows=20)

    # Decode each held conversion
    hold_ns, residues, signs, valid, common = [], [], [], [], []
    for row in table:
        bits = logic_bits(row[2:13], vdd)
        code, code_new = code_value(bits[0:5]), code_value(bits[5:10])
        hold_ns.append(row[0] * 1e9)
        residues.append(row[1])
        signs.append(code_new - code)
        valid.append(bool(bits[10]))
        common.append(row[13])

    # Print each conversion against its settled residue
    settled = settled_values(residues, signs)
    lines, shares = [], []
    print("conversion, hold, codes, residue, share off settled, valid, output common mode")
    for k, (hold, residue, sign, flag, cm) in enumerate(zip(hold_ns, residues, signs, valid, common), start=1):
        share = 100 * (residue - settled[sign]) / abs(settled[sign])
        shares.append(share)
        lines.append(f"{k} {hold:.2f} {residue:.6f} {sign:d} {settled[sign]:.6f} {share:.4f} {int(flag)} {cm:.5f}")
        print(f"  {k:2d} held at {hold:7.1f} ns dither {sign:+d} residue {residue:+.4f} V "
              f"off settled {share:+7.3f}% valid {int(flag)} common mode {cm:.4f} V")
    (run_dir / "wake_settling.txt").write_text("\n".join(lines) + "\n")

    plot_wake(run_dir / "wake.png", release_ns, hold_ns, shares, valid)
    wake_ns, unsettled = wake_figures(release_ns, hold_ns, residues, signs, valid)
    print(f"settled_conversion = {settled_from(residues, signs) + 1}")
    print(f"wake_ns = {wake_ns:.1f}")
    print(f"valid_unsettled = {unsettled}")


if __name__ == "__main__":
    main()
