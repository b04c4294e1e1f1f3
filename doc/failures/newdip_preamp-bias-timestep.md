# Timestep too small on vbn in the comparator bench

## What was seen

While the comparator was sized, three mismatch runs of the comparator bench at typ stopped with "Timestep too small ... trouble with node vbn", each on a rising clock edge (at 496 ns, 836 ns and 551 ns). The other samples of the same runs finished. The failures moved from sample to sample as the cells changed.

## Cause

The cause is not proven. In the failing decks vbn was set only by the ideal 10 uA bench source and the bench diode, so the diode's conductance was the only thing that held vbn while Newton iterated across the clock edge. Each failing sample finished when it was perturbed in any small way: without the first bench's cap_cmim on vbn, with the time step capped at 0.25 ns, with a 5 kohm resistor between vbn and the preamp (which did not help a later sample), or with 10 Mohm across the source.

## Fix

The bench current source was given 10 Mohm of output resistance, which moved the bias current by 78 nA (0.8%). With it all 30 mismatch samples at typ and the typ, slow, cold and fast corners ran to the end.

The bench now takes vbn from newdip_bias, as the stage does, and the bench source, its resistor and the bench diode are gone. With the real bias all 30 mismatch samples at typ ran to the end with no time-step failure, and the offset sigma is 1.75 mV. The fault did not return, so nothing more was needed. Because the first fix was empirical, run the mismatch samples again after you change the preamp, the bias or the bench, and treat a recurrence as this fault rather than as a design failure.

## Source of the figures

The figures of the first fix come from ngspice runs of the schematic, made while the block was designed. The run with the real bias is `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 4` on the schematic.
