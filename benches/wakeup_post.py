#!/usr/bin/env python3
"""Wake-up bench figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from newdip.records import RecordError, code_value, logic_bits, read_table  # noqa: E402
from newdip.wake import expected_residues, settled_from, wake_figures  # noqa: E402

COLUMNS = 15


def plot_wake(path, release_ns, hold_ns, shares, valid):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    after = [hold - release_ns for hold in hold_ns]
    axes.axhspan(-1, 1, color="0.9", label="within 1% of expected")
    axes.plot(after, shares, "-", color="0.6", linewidth=0.8)
    for flag, marker, label in ((False, "x", "not valid"), (True, "o", "valid")):
        points = [(t, share) for t, share, v in zip(after, shares, valid) if v == flag]
        if points:
            axes.plot(*zip(*points), marker, markersize=4, linestyle="none", label=label)
    axes.set_xlabel("hold edge after pd falls (ns)")
    axes.set_ylabel("residue off expected (%)")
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
    hold_ns, residues, codes, codes_new, valid, common, inputs = [], [], [], [], [], [], []
    for row in table:
        bits = logic_bits(row[2:13], vdd)
        hold_ns.append(row[0] * 1e9)
        residues.append(row[1])
        codes.append(code_value(bits[0:5]))
        codes_new.append(code_value(bits[5:10]))
        valid.append(bool(bits[10]))
        common.append(row[13])
        inputs.append(row[14])

    # Take the known input, which the bench holds constant
    vin = inputs[0]
    if max(inputs) - min(inputs) > 1e-9:
        raise RecordError(f"the input moves from {min(inputs):.6f} to {max(inputs):.6f} V")
    print(f"input_mv = {vin * 1e3:.4f}")

    # Print each conversion against its expected residue
    gain, expected = expected_residues(vin, residues, codes, codes_new)
    print(f"residue_gain = {gain:.4f}")
    lines, shares = [], []
    print("conversion, hold, codes, residue, share off expected, valid, output common mode")
    for k, (hold, residue, code, code_new, target, flag, cm) in enumerate(
            zip(hold_ns, residues, codes, codes_new, expected, valid, common), start=1):
        sign = code_new - code
        share = 100 * (residue - target) / abs(target)
        shares.append(share)
        lines.append(f"{k} {hold:.2f} {residue:.6f} {sign:d} {target:.6f} {share:.4f} {int(flag)} {cm:.5f}")
        print(f"  {k:2d} held at {hold:7.1f} ns code {code:2d} dither {sign:+d} residue {residue:+.4f} V "
              f"expected {target:+.4f} V off {share:+7.3f}% valid {int(flag)} common mode {cm:.4f} V")
    (run_dir / "wake_settling.txt").write_text("\n".join(lines) + "\n")

    plot_wake(run_dir / "wake.png", release_ns, hold_ns, shares, valid)
    wake_ns, unsettled, _ = wake_figures(release_ns, hold_ns, vin, residues, codes, codes_new, valid)
    print(f"settled_conversion = {settled_from(residues, expected) + 1}")
    print(f"wake_ns = {wake_ns:.1f}")
    print(f"valid_unsettled = {unsettled}")


if __name__ == "__main__":
    main()
