# Reconstruction error at cold with the extracted switch

## What was seen

In the clean-clone CI run the stage bench gave a reconstruction error of 0.397 LSB at cold, against 0.016 to 0.023 LSB at typ, slow and fast. The row `function` (1 LSB) is met, but the error at cold is some twenty times larger than at the other corners. It follows the input's sign. The levels below zero read between -0.09 and -0.32 LSB and the levels above zero between +0.15 and +0.40 LSB, and within each half the conversions with a dither of +1 read further out than those with -1. The gain error at cold rose to 0.37%.

## Runs

Each run is `signoff sim signoff/newdip.toml stage --corner cold --samples 0 -j 1` on one version of the circuits, with the benches' back-end switch from the schematic.

| Bootstrapped switch | Preamp | error_lsb | gain_error_pct |
|---|---|---|---|
| Drawn with the resized control, extracted | With bleed sources and local mirrors | 0.397 | 0.368 |
| Same switch, schematic (`--schematic`) | With bleed sources and local mirrors | 0.022 | 0.159 |
| Drawn with the resized control, extracted | As before the bleed sources | 0.304 | 0.300 |
| First drawn version, extracted | With bleed sources and local mirrors | 0.437 | 0.396 |

The error comes with the extracted switch, in both drawn versions, and not with the preamp. The first drawn version was in the stage benches of the earlier CI run too, where the row passed without its figure being recorded.

## Cause

The top plates are not back at vcm when the top-plate switches open. A short copy of the stage bench at cold, ten conversions with the top and bottom plates saved, shows the differential top-plate voltage at the sampling instant.

| Input (mV) | Top plates, extracted switch (mV) | Top plates, schematic switch (mV) |
|---|---|---|
| +492.2 | +0.579 | 0.000 |
| -492.2 | -0.173 | +0.001 |
| +242.2 | +0.204 | 0.000 |
| -335.9 | -0.118 | 0.000 |
| +398.4 | +0.168 | 0.000 |

The bottom plates track the input to within 0.05 mV in both. When tracking starts, the bottom plates step from the previous conversion's DAC levels to the input and kick the top plates through the CDAC, and the top-plate switches must pull them back to vcm before the sampling instant. On the drawn switch gate_top carries 39 fF of wiring, which takes a share of the top boost capacitor's charge, so the top switches' gate drive at cold is 0.730 V against 0.933 V on the schematic (the sampler bench's `top_drive_v`). The switches are then too slow to settle the kick within the tracking time, and what is left follows the input.

## Fix

None yet. The top switches need their gate drive back at cold, for example a larger top boost capacitor CBT for the drawn load on gate_top, or a shorter gate_top track. The drawn switch then has to be checked again on the overstress and sampler benches, and the stage at cold must show the top plates settled.

## Source of the figures

The top-plate figures come from copies of the CI run's stage deck at cold, cut to ten conversions with the plates saved, one with the extracted switch and one with the schematic switch (`--schematic`). The drive figures come from the sampler bench at cold in the CI run and in a schematic run of the same bench.
