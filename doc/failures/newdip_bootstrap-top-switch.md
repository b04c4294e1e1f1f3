# Top-plate switch distortion at the cold corner

## What was seen

The first cut closed the top plates to vcm through transmission gates of 6 um NMOS and 6 um PMOS at minimum length, driven from vdd. The sampler bench gave 97 dB SFDR at typ and 62.4 dB at cold (ss, 1.08 V, 0 C), below the specification's 64 dB. The spurs were the odd harmonics, with the third at -62 dBc and the fifth, seventh and ninth falling by about 6 dB each.

Doubling the segment width and raising the segment boost capacitor from 200 fF to 500 fF moved the result only to 63.3 dB, so the segments were not the cause.

## Cause

At cold the gate drive of the transmission gate at vcm is about 0.43 V on the NMOS and 0.65 V on the PMOS, so its on resistance is about 3.6 kohm. While the bottom plates track the input, the charging current of the array flows through this switch. A short run that printed the top plates 0.1 ns before the sampling edge showed them 12 to 15 mV away from vcm, with a different magnitude for the two signs of the current. The sampled charge carries that deviation, and its asymmetry does not cancel between the two halves.

## Fix

The top switches are now 4 um NMOS devices whose shared gate is boosted to vcm plus about 0.9 of vdd by a booster of the same topology as the segment boosters, with vcm as its input. The top plates then sit within 1.5 mV of vcm at the sampling edge at cold, and the bench gives 97 dB SFDR at cold.

You can see the effect without a full run by printing v(topp) and v(topn) just before R_3 in a ten-conversion run at cold.

## Source of the figures

The figures come from the sampler bench on the schematic, `signoff sim signoff/newdip.toml sampler --corner typ,cold --schematic --samples 0 -j 2`, run while the block was designed, before the project's first commit, bbfab37, which recorded this note with the fix in place.
