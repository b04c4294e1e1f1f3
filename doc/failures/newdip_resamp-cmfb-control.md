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

## Source of the figures

The figures in this note come from ngspice runs of the schematic, made while the block was designed.
