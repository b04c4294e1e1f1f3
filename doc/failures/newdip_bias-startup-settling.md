# Bias generator: start-up settling set by its loads

## What was seen

In the startup bench at cold the bias current rose about 55 ns after pd fell, overshot by up to 118%, and then rang with the amplifier's own wake-up, so it stayed outside 1% until 296 ns after pd fell, against the 300 ns limit. Two attempted fixes made it worse.

| Change | settle_ns at cold |
|---|---|
| 1 pF decoupling on vbn and vbp | 597 |
| start-up device discharging vbp into vbn instead of vss | 848 |
| start-up device narrowed from 1 um to 0.5 um | 261 |

## Cause

Both bias nodes carry about 1 pF of mirror gates and settle through the diodes' 1/gm, so any extra capacitance slows the constant-gm loop. A start-up path from vbp into vbn leaves the loop with a weak second path that only fades slowly. The overshoot comes from the start-up device pulling vbp down faster than the detector turns it off, and its size sets how hard the amplifier's internal nodes are kicked.

## Fix

No decoupling is added. The start-up device discharges vbp into vss and is 0.5 um wide. settle_ns is 219 ns at typ, 261 ns at cold, 260 ns at slow and 215 ns at fast. The remaining ringing follows the residue amplifier's first-stage common-mode sense node, whose 1 Mohm resistors settle in about 70 ns.

## Source of the figures

The figures come from the startup bench on the schematic, `signoff sim signoff/newdip.toml startup --corner CORNER --samples 0 -j 1`, run while the block was designed, before the project's first commit, bbfab37, which recorded this note. The attempts in the table are in no commit.
