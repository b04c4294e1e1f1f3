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

Not found yet. The drawn switch differs from its schematic at cold in two ways that the sampler bench shows. The boosted gates carry the extracted wiring, which shares the boost capacitors' charge, and the top-plate switches get 0.73 V of gate drive against 0.93 V on the schematic, since gate_top carries 39 fF of wiring. Either could leave the bottom plates or the top plates short of their final value at the sampling instant by an amount that depends on the step from the previous conversion's DAC levels to the input. The next step is a stage run at cold that saves the bottom and top plates around the sampling instant, on the extracted and the schematic switch.

## Fix

None yet.
