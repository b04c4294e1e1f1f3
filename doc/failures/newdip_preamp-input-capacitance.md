# Preamp input capacitance on the top plates

## What was seen

The threshold bench took the top plates' attenuation as 0.574 at typ and 0.530 at fast, where the plan had assumed about 0.86. The comparator's offset of 1.84 mV at the preamp was then 3.2 mV at the stage input, and the residue amplifier's feedback factor was 0.054 at typ and 0.049 at fast, because the preamp also loads the summing nodes while the amplifier runs. With the amplifier's own offset on top, the residue next to a threshold had almost no margin under mismatch.

The input admittance of the preamp, biased from newdip_bias with the latch in reset as load, gave these figures a side at 30 MHz. The Miller share is the input capacitance less that with the preamp's outputs held at AC ground. The attenuation is the small-signal one of the stage's top-plate network, taken with every bottom plate driven. It lies below the threshold bench's figure, which averages over the first decision's 8-LSB step, where the preamp saturates and its gain falls.

| Corner | Input capacitance (fF) | Miller share (fF) | Preamp gain | Attenuation |
|---|---|---|---|---|
| typ | 389 | 246 | 5.99 | 0.536 |
| slow | 350 | 207 | 5.14 | 0.581 |
| cold | 364 | 230 | 5.71 | 0.572 |
| fast | 428 | 278 | 6.65 | 0.490 |

## Cause

The input pair, 100 um by 0.25 um a side, drove the loads directly, so its gate-drain capacitance of about 41 fF a side appeared at each top plate multiplied by one plus the gain. The Miller part was 59 to 65% of the input.

## Fix

NMOS cascodes M15 and M16, 20 um by 0.13 um, now sit above the pair. The pair's drains see the cascodes' sources, so the gain from a top plate to the pair's drains is 1.5 to 1.7 in place of 5 to 6.6. The cascode gates come from a local branch: M17, one unit of the bleed gate diode, feeds two stacked diodes M18 and M19 above the tail's cut switch, M20 holds the gates at zero in power-down, and C3 decouples them (see the design failure note on the cascode gates' kick).

The cascode gates must sit about 1.0 V above vss at slow and cold, within 0.1 V of the 1.08 V supply, because the pair's sources sit at vcm less one gate-source voltage and the cascodes need their own gate-source voltage above the pair's drains. M17 leaves saturation there and the gates follow vdd less about 40 mV, which keeps both devices in saturation at every corner.

| Corner | Pair drain-source (V) | Cascode drain-source (V) | Output common mode (V) |
|---|---|---|---|
| typ | 0.273 | 0.325 | 0.880 |
| slow | 0.190 | 0.260 | 0.721 |
| cold | 0.209 | 0.389 | 0.835 |
| fast | 0.330 | 0.353 | 0.991 |

The pair was then sized again. Each half is two units of 36 um by 0.35 um (25.2 um^2 a side), so that the layout can place them in a common centroid. The longer channel halves the share of the kit's length mismatch, which is drawn once per instance and grows as the length falls, and it carries less overlap capacitance for its area than the 0.25 um pair. The offset at the stage input is the offset at the preamp over the attenuation, and a larger pair lowers the first while it raises the load on the top plates. The amplifier's share of the residue grows with the same load, since the preamp sits on the summing nodes. Candidates of 18 to 35 um^2 a side gave nearly the same offset at the stage input, and the smaller end gave the amplifier the higher feedback factor, so the pair stayed at 25 um^2.

The cascodes raised the gain, so the loads became 2.9 kohm and the bleed sources M7 and M8 grew to 16 um by 0.5 um to keep the output common mode. The preamp draws 0.51 mW at typ with its cascode branch, against 0.50 mW before. The residue amplifier's input pair M1 and M2 grew from 20 to 40 um at 1 um length. Its offset sigma at its input fell from 1.80 to 1.35 mV over 30 samples at typ, and its feedback factor, which the wider pair's gates lower, came to 0.056 at typ and 0.052 at fast, still above the 0.054 and 0.049 of the old preamp.

| Corner | Input capacitance (fF) | Miller share (fF) | Preamp gain | Time constant (ns) | Attenuation |
|---|---|---|---|---|---|
| typ | 219 | 54 | 7.91 | 0.113 | 0.655 |
| slow | 214 | 50 | 7.12 | 0.127 | 0.679 |
| cold | 206 | 49 | 7.09 | 0.125 | 0.686 |
| fast | 232 | 57 | 8.61 | 0.100 | 0.622 |

The Miller share after the change is the pair's gate-drain capacitance, read from its operating point, times the measured gain to its drains. The comparator's offset sigma at the preamp is 1.55 mV over 30 samples at typ, or 2.36 mV at the stage input, against 3.2 mV before. Next to the thresholds the largest residue of 10 mismatch samples at typ fell from 0.4994 V to 0.4313 V.

The largest remaining term of the amplifier's offset is its first-stage loads M9 and M10, 8 um^2 each, which give about 1.0 mV at its input with the 20 um pair and 0.8 mV with the 40 um pair. The amplifier's input pair was the only device of that cell changed here.

## Source of the figures

The input capacitance, the Miller share, the gain at the input bench's drive and the drain-source voltages come from `signoff sim benches/review/review.toml preamp_input --corner typ,slow,cold,fast -j 3`, and the small-signal attenuation from `signoff sim benches/review/review.toml top_plate --corner typ,slow,cold,fast -j 3`, both on the schematic preamp with the drawn switch and CDAC extracted, at commit 1634e6e before the change and at commit e12fc74 after it. The bench's first version held the outputs, which then were the pair's drains. The gains, time constants and power after the change come from `signoff sim signoff/newdip.toml comparator --corner typ,slow,cold,fast --samples 0 -j 3` and the offset from `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 3`, both at commit 08a672c. The feedback factors come from `signoff sim signoff/newdip.toml loop --corner typ,slow,cold,fast --samples 0 -j 3`, the amplifier's offset from `signoff sim benches/review/review.toml amp_offset --corner typ --samples 30 -j 3` and the residue next to the thresholds from `signoff sim signoff/newdip.toml thresholds --corner typ --samples 10 -j 3`, at commit e12fc74 after the change. The amplifier's offset and feedback factors before it come from the same amp_offset and loop benches run on the cells of commit 1634e6e, and the residue before it from the clean-clone CI run of commit 7450b6d. The offset split of the amplifier and the candidate pairs come from ngspice runs of the schematic made while the block was designed.
