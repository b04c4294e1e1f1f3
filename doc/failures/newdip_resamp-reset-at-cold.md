# Residue memory at the cold corner

## What was seen

The first full signoff run on the schematic missed the function row at cold (ss, 1.08 V, 0 C) with 3.26 LSB, and the wakeup bench there never settled to 1%. At a fixed input the residue moved by up to 25 mV from conversion to conversion. Over the 64 levels the residue error followed the previous conversion's residue (correlation 0.90, 4.3% of it), and the voltage across Cf at F_8, when the reset opens, was still 20 to 40 mV after a full-scale residue.

## Cause

The reset switches to vcm have about 0.4 V of gate drive at cold, so at their first sizes (2 to 8 um) they were barely on. In the 45 ns from F_19 to F_8 they did not discharge Cf and the back-end load, and part of each residue carried into the next conversion.

## Fix

The summing-node and output reset switches are four times wider (8 and 16 um NMOS, 16 and 32 um PMOS), and the first-stage equaliser is 4 um. In an 8-conversion run of the stage deck at cold on the schematic, the voltage across Cf at F_8 fell below 10 uV, and the residues came within 0.5 mV of ideal.

## Source of the figures

The figures come from the first whole `signoff run signoff/newdip.toml` on the schematic, at the parent of commit 4af3163, and from an 8-conversion copy of the stage deck at cold, run with `ngspice -b` at that commit, which made the fix. `signoff sim signoff/newdip.toml stage wakeup --corner cold --schematic --samples 0 -j 1` runs both benches at cold today.
