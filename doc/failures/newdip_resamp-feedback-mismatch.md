# Feedback capacitors with one mismatch draw

## What was seen

Each feedback capacitor Cf of newdip_resamp was drawn as one cap_cmim instance of the 15 fF unit with m = 4. In a mismatch sample its four units took one draw together, so the mismatch runs did not vary them independently as the drawn array of four units will vary, and the gain mismatch between the two halves was not modelled as drawn.

## Cause

The kit's cap_cmim draws its mismatch once for each instance, so every copy that m makes of it takes the same draw.

## Fix

Each Cf is now four unit instances, Cfp_1 to Cfp_4 from sump to outp and Cfn_1 to Cfn_4 from sumn to outn, each drawn as a row of units between two bus wires, as the CDAC draws its elements. Without mismatch the circuit is unchanged. On the schematic the loop bench at typ gives the same margins before and after the change, 78.76 degrees differential and 66.47 degrees common mode (`signoff sim signoff/newdip.toml loop --corner typ --out DIR`, run on both).

## Source of the figures

The margins come from `signoff sim signoff/newdip.toml loop --corner typ --samples 0 -j 1` on the schematic at the parent of commit 62955d6 and at that commit, which made the change.
