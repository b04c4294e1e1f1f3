# Residue amplifier: mirror ratio set by finger width

## What was seen

The first operating point of the residue amplifier carried 27 uA in each folding source instead of 75 uA. The folding sources were single-finger sg13_lv_pmos devices of 30u/1u, mirrored from the 4u/1u vbp diode at 10 uA.

## Cause

At a fixed gate voltage the kit's lv models do not scale current with width alone. With the gate at vbp, a single-finger PMOS of 30 um carries 0.88 uA/um against 2.5 uA/um for the 4 um diode. An NMOS at the vbn gate voltage carries 5.3 uA/um at 2 um and 9.3 uA/um at 30 um. A mirror drawn as one wide finger therefore misses its ratio by a factor of up to 3.

## Fix

Every bias mirror is drawn in fingers of the bias diode's own width, 2 um for NMOS copies of vbn and 4 um for PMOS copies of vbp, with ng equal to the ratio. A 30 um NMOS with ng = 15 then carries exactly 15 times the current of the 2 um diode in simulation. Other blocks that mirror vbn or vbp need the same rule.

## Source of the figures

The figures come from ngspice operating points of the schematic, run while the block was designed, before the project's first commit, bbfab37, which recorded this note. No bench prints the folding currents.
