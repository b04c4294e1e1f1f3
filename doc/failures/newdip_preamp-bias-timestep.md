# Timestep too small on vbn in the comparator bench

## What was seen

While the comparator was sized, three mismatch runs of the comparator bench at typ stopped with "Timestep too small ... trouble with node vbn", each on a rising clock edge (at 496 ns, 836 ns and 551 ns). The other samples of the same runs finished. The failures moved from sample to sample as the cells changed.

## Cause

The cause is not proven. In the failing decks vbn was set only by the ideal 10 uA bench source and the bench diode, so the diode's conductance was the only thing that held vbn while Newton iterated across the clock edge. Each failing sample finished when it was perturbed in any small way: without the first bench's cap_cmim on vbn, with the time step capped at 0.25 ns, with a 5 kohm resistor between vbn and the preamp (which did not help a later sample), or with 10 Mohm across the source.

## Fix

The bench current source was given 10 Mohm of output resistance, which moved the bias current by 78 nA (0.8%). With it all 30 mismatch samples at typ and the typ, slow, cold and fast corners ran to the end.

The bench now takes vbn from newdip_bias, as the stage does, and the bench source, its resistor and the bench diode are gone. With the real bias all 30 mismatch samples at typ ran to the end with no time-step failure, and the offset sigma is 1.75 mV. The fault did not return, so nothing more was needed. Because the first fix was empirical, run the mismatch samples again after you change the preamp, the bias or the bench, and treat a recurrence as this fault rather than as a design failure.

## Recurrence at reltol 1e-3

After the project's tolerance moved from reltol 1e-4 to 1e-3, sample 4 of the 30 at typ stopped again with "Timestep too small" on vbn at 571 ns, in the clean-clone CI run and again in a run made here. The other 29 samples finished. In the failing run the ramp had not reached its end, so the offset figure of that sample was lost and the row could not be judged.

A 1 pF capacitor on vbn let the sample finish with the same offset to 0.05 uV, and so did reltol 1e-4 alone. vbn moves by only 1.5 mV peak to peak over the ramps without the capacitor, so the capacitor would be another perturbation and not a cure. The bench then set reltol 1e-4 for itself, because its ramps step by 0.1 mV and reltol 1e-3 allows 0.6 mV on a 0.6 V node, and all 30 samples finished with an offset sigma of 1.75 mV. After the preamp got its bleed sources, sample 25 stopped in the same way at 601 ns, again on a rising clock edge, with reltol 1e-4 under Gear integration. Neither itl4 = 100 nor rshunt = 1e12 let it finish. Trapezoidal integration did, and on samples 1 to 3, which finish under both methods, it gives the same crossings to 0.2 uV and the same decision times to 1 ps. The bench now integrates with trap at reltol 1e-4.

## Third recurrence and the change to the preamp

With trap, the comparator bench at the crossed corner of tt transistors at 1.08 V and 0 C stopped on vbn at 6.4 ns, 0.4 ns after the first strobe, as the latch regenerated. Gear, reltol 1e-3 or 100 fF on vbn each let that deck finish, so each was again a perturbation. By then the preamp drew its tail from a local mirror, so vbn had almost nothing on it, while vbp carried the gates of the bleed sources, whose drains are the preamp outputs that the latch kicks back into. The bleed gates now hang on a local PMOS diode fed from the local mirror, so the preamp's only gate on vbp is that of the local source. With this change the deck that had failed finishes under trap, all seven crossed corners and the four locked corners run to the end, and so do all 30 samples at typ.

## Source of the figures

The figures of the first fix come from ngspice runs of the schematic, made while the block was designed, before the project's first commit, bbfab37, which recorded them. The run with the real bias is `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 4` on the schematic, recorded at commit 5d0d3d9. The recurrence figures come from `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 3` on the schematic, before and after the bench's tolerance changed, and from copies of the failing sample's deck with each change, recorded at commits f95f095 and e2bd60d. The third recurrence comes from `signoff sim benches/crossings.toml comparator --corner tt_1v08_0c --samples 0` and copies of its deck, and the runs after the change from the same command at all seven crossed corners and from `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 4`, recorded at commit 4e60dbf.
