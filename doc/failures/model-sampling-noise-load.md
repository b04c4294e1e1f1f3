# Sampled noise without the preamp

## What was seen

The model's sampler noise fixture loaded each top plate with 35 fF of cparasitic stand-ins, 20 fF for the preamp and 15 fF for the amplifier's summing-node switches. The preamp's input pair loads each top plate with about 300 fF, which the measured top-plate attenuation of 0.49 to 0.58 shows. The fixture gave 125 to 147 uV rms of sampled noise, and the model met the 59 dB stretch row at every corner.

## Cause

When the top-plate switches open, the noise charge that they leave on each top plate is kT times every capacitance on that node, the CDAC's and the preamp's alike. The residue amplifier takes all of that charge onto Cf, because it returns the top plates to vcm. The stand-ins left out most of the preamp, so the estimate was low.

## Fix

The noise fixture now puts the preamp, biased from newdip_bias, on the top plates with its latch in reset, and the amplifier in reset behind its open summing-node switches, as in the stage while it samples. With the real amplifier in place of the 15 fF stand-in the output noise at typ moved by 0.1%, so that stand-in was faithful. The held-spectrum fixture keeps its stand-ins, because a linear load leaves the held top-plate voltage proportional to the frozen charge, while the preamp's gate capacitance, which changes with the held voltage, would add a distortion that the stage does not have.

| Corner | Sampled noise before (uV rms) | After (uV rms) | sndr_db before | After |
|---|---|---|---|---|
| typ | 137.33 | 173.71 | 59.52 | 59.18 |
| slow | 146.89 | 187.67 | 59.08 | 58.69 |
| cold | 125.22 | 153.11 | 59.82 | 59.49 |
| fast | 137.37 | 185.27 | 59.46 | 59.01 |

The row sndr (56 dB) holds at every corner. The stretch row sndr_stretch (59 dB) is missed at slow by 0.31 dB and stands in `signoff/pending`. The preamp's input capacitance sets the figure, so it moves with any change of the preamp's input pair.

## Source of the figures

Each column comes from the model, with `signoff sim signoff/newdip.toml model --corner typ,slow,cold,fast --samples 0 -j 2`, at commit 4955edb before and at commit b6b6b73 after the change, with the drawn switch and CDAC extracted and every other block as schematic. The comparison with the 15 fF stand-in comes from a copy of the typical corner's noise deck with the amplifier replaced by it.
