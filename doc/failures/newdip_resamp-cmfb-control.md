# Residue amplifier: output common mode off vcm

## What was seen

Three versions of the CMFB were run in the loop bench at typ before the present one.

| Version | Result |
|---|---|
| 2 of 8 output-load fingers on the control node, 150 fF refresh and 50 fF hold capacitors | .op output common mode 0.595 V, common-mode loop gain 14 dB at low frequency |
| 4 of 8 fingers, same capacitors | switched output common mode still 0.10 V below vcm after five conversions |
| 4 of 8 fingers, 50 fF hold capacitors set directly in reset | output common mode fell by 70 mV during every amplification |

## Cause

The T/Cf ties of the loop bench carry the output common mode to the summing nodes at DC. The tail source's output conductance turns that into tail current, and the output drivers mirror it back to the outputs with the same sign, a positive path with a gain of about 10. Two controlled fingers gave the CMFB only a little more than that.

The control node carries 250 fF of load gates. A 150 fF refresh capacitor therefore moved it only part of the way to its target each conversion.

With the hold capacitors set directly, the control node follows the outputs through a divider of about 0.28. The tail, running at a lower drain voltage than the vbn diode, carried 14% less than its ratio, so the output loads had to deliver more than their replica current. The 20 mV that the control node had to move appeared at the outputs multiplied by 1/0.28.

## Fix

Half of each output load sits on the control node. In reset, with the outputs held at vcm, a switch puts the control node at vbp, so the hold capacitors hold vcm - vbp after every reset and no refresh capacitor is needed. The hold capacitors are 100 fF, which raises the divider to about 0.4 by calculation. The tail has 15 fingers so that the first-stage loads and the output drivers carry their nominal currents at typ. The switched output common mode at the end of amplification is now within 45 mV of the .op value at every corner.

## Common mode at slow

At slow the output common mode at the end of amplification settles 44 to 47 mV below vcm (0.603 to 0.607 V from the fifth conversion after pd falls), and gets there over the first three to four conversions (0.567 V at the second, 0.599 V at the third). The offset is accepted, not aimed for. The CMFB is proportional: its hold capacitors are set in every reset and nothing integrates the remaining error, so the end-of-amplification common mode keeps the offset that the current ratio of the tail and the output drivers leaves at ss, 1.08 V and 100 C. The slow approach follows the first stage's common-mode sense node and the bias, which settle over a few hundred ns after pd falls. Neither reaches the residue, which is differential. From the second conversion on, the residue is within 0.06% of its settled value at slow, and at a full 0.375 V residue the outputs span 0.42 to 0.79 V. The loop bench at slow gives 0.44% of gain error on the large step at this common mode.

## Source of the figures

The figures of the three versions come from the loop bench at typ on the schematic, `signoff sim signoff/newdip.toml loop --corner typ --samples 0 -j 1`, run while the block was designed, before the project's first commit, bbfab37, which recorded them. The common-mode figures at slow come from `signoff sim signoff/newdip.toml wakeup --corner typ,slow,cold,fast -j 4` and `signoff sim signoff/newdip.toml loop --corner typ,slow,cold,fast -j 4` on the schematic, after the loop bench took the real preamp, recorded at commit e3810db.
