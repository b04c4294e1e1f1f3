# Wake-up bench stopped at cold after the preamp and amplifier changed

## What was seen

With the cascoded preamp and the amplifier's input pair widened to 40 um in four fingers of 10 um, the wakeup bench at cold stopped with "Timestep too small; time = 3.2607e-07, timestep = 1.25e-21: cause unrecorded", 126 ns after pd fell, while sample was still high and the bias was still settling. The rows wake_time and valid_settled could not be judged there. The bench ran to the end at typ, slow and fast with 307.9 ns.

## Cause

The failure is numerical. Before it the time step grew from 8 ps to 1 ns after the falling clock edge at 325 ns with nothing moving but the settling bias, and ngspice named no node. Copies of the failing deck ran to the end with the old preamp and the new amplifier, with the new preamp and the old amplifier, with the preamp's C3 removed, and with the amplifier's pair in two fingers of 20 um. Each change moves the point where the step fails, as in the design failure note on the preamp bias time step.

## Fix

The amplifier's input pair M1 and M2 is drawn as two fingers of 20 um, with the same width, length and area, and the wakeup bench then ran to the end at all four corners with 307.9 ns and no unsettled valid residue. The fix is a perturbation and not a cure, so treat a recurrence in the stage benches as this fault, and look at the deck's tolerance before the circuit.

## Source of the figures

The failing run comes from `signoff sim signoff/newdip.toml wakeup --corner cold --samples 0 -j 1` at commit 3ebc44f, the corners that passed from `signoff sim signoff/newdip.toml wakeup --corner typ,slow,fast --samples 0 -j 3` at the same commit, and the passing run from `signoff sim signoff/newdip.toml wakeup --corner typ,slow,cold,fast --samples 0 -j 3` at commit 9cd9410. The variants come from copies of the failing deck run with ngspice on the schematic with each change.
