# Dither signs one step behind the logic under d_cosim

## What was seen

The model's dither sequence started with the sign of the seed itself, because the stage bench's co-simulation showed that order and the stage bench checks the model's signs against it. The RTL under a reset takes the sign of the seed advanced once in its first conversion, so the model and the sign check were one step off the circuit that the logic describes.

## Cause

The d_cosim model acts only on events at its inputs. The stage benches held rst_n low from time zero and raised it at 2 ns, before the first clock edge at 2.5 ns, so the model saw neither a falling rst_n nor a clock edge under reset, and its registers kept their start-up value of zero. The dither generator then reloaded its seed on its first step, as the note on the stuck dither describes, where a reset would have loaded the seed and the first step would have advanced it. The gate-level logic of the power and power-down benches did not have the fault, since a kit flip-flop is held by the level on its reset pin.

## Fix

`benches/sources.inc` starts rst_n high and pulses it low from 0.5 to 2 ns, so the model is reset by an edge like the RTL. The release and so the first sample stay where they were. `newdip.model.lfsr_signs` follows the RTL: reset loads the seed and the generator advances before every sample, the first one included.

`tb/lfsr_signs_tb.sv` resets the RTL with the same pulse in Icarus and prints the applied dither of 300 conversions whose codes stay between 2 and 29, and `tests/test_lfsr_signs.py` compares them with `lfsr_signs`. They agree in every conversion, and the sequences one step early and one step late each differ in more than a quarter of them. The stage bench's sign check compares the run's applied dither with `lfsr_signs` from the first conversion with no offset.

| Conversion | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| RTL in Icarus, and d_cosim with the pulse | -1 | -1 | +1 | -1 | +1 | -1 | -1 | +1 | -1 | +1 |
| d_cosim with rst_n low from time zero | +1 | -1 | -1 | +1 | -1 | +1 | -1 | -1 | +1 | -1 |

## Gate-level logic

The power and power-down benches read the same rst_n. A run of the synthesised logic alone on kit cells at typ, with a toggling comparator input and pd low, gave the same codes and dither signs in its first two conversions with the pulse and with rst_n low from time zero (22 to 21 and 27 to 26, so -1 and -1, as the RTL and the d_cosim run), its first sample at 13.4 ns in both, and the same vddd current from 150 to 212.5 ns, 323.95 uA. With pd high, as in the power-down bench, vddd drew 2.806 uA with the pulse and 2.804 uA without it over the same window. In both starts sample and en rise to 0.96 V and 0.75 V for some 100 ps at time zero, as the cells come up from zero before any reset, so the pulse adds nothing there.

## Source of the figures

The Icarus sequence comes from `python3 -m pytest tests/test_lfsr_signs.py`. The gate-level runs are `ngspice -b` decks of `build/synth/newdip_logic_gates.spice` with `benches/sources.inc`, 212.5 ns at typ, with the kit cells as schematic. The d_cosim sequence with the pulse comes from an ngspice run of the logic's d_cosim model alone, with the cells on its analog pins, at typ, and the sequence with rst_n low from time zero is the model's sequence before the change, which the stage bench at commit 4955edb confirmed with no dither mismatch.
