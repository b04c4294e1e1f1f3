# Held residue read low at the back-end

## What was seen

In the first stage runs the voltage across each back-end capacitor, read 2 ns after R_19, was 5 to 6% smaller than the amplifier output 0.2 ns before R_19 (0.179 V against 0.189 V at level 32, -0.292 V against -0.312 V at level 0, typical corner, schematic).

## Cause

The back-end samples on its bottom plates. Its charge is frozen when its top-plate switches open, about 0.3 ns after R_19. The opening kicks the amplifier output by about 30 mV, and the bottom plates follow the amplifier until the segments open. While the top plates float, that movement divides between each capacitor and its top-plate parasitic, so the capacitor voltage read later no longer equals the sample, although the charge that a real back-end converts does.

## Fix

The stage and wakeup benches take the residue as the amplifier output 20 ps after the back-end's track phase falls through half the supply, which is the instant the charge is frozen. The amplifier output 0.2 ns before R_19 is still printed beside it for every level. With this reading the first four conversions agree with the ideal residue within 1.2 mV.

## Source of the figures

The figures come from the stage bench at the typical corner on the schematic, run on the design before the project's first commit, bbfab37, which recorded this note with the fix in place. `signoff sim signoff/newdip.toml stage --corner typ --schematic --samples 0 -j 1` prints both readings of every level today.
