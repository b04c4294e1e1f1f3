# CDAC layout: the top-plate fringe weighted the groups by their place in the array

## What was seen

In the first drawn CDAC the extracted netlist held, besides the 64 unit capacitors, a capacitance from each group's bottom plate to the top plate that did not follow the group's unit count. Spread over the group's units it was 0.623 fF for group 1 and 0.751 fF for the termination unit. With Cu = 15 fF this moves the weight of group 1 by -0.68 LSB of the 10-bit converter, against a reconstruction error of 0.02 LSB on the schematic.

| Array | Group 1 | 2 | 3 | 4 | 5 | 6 | Group 1 weight error, 10-bit LSB |
|---|---|---|---|---|---|---|---|
| First drawing | 0.623 | 0.658 | 0.646 | 0.672 | 0.691 | 0.751 | -0.68 |
| Sheet past the outer units, shield around the array only | 0.647 | 0.670 | 0.668 | 0.672 | 0.691 | 0.747 | -0.47 |
| As above, shield in every row and column gap | 0.496 | 0.496 | 0.507 | 0.484 | 0.497 | 0.529 | -0.06 |
| As above, shield in the row gaps only (drawn) | 0.597 | 0.591 | 0.608 | 0.576 | 0.596 | 0.645 | -0.004 |

The first six columns are the coupling from each group's bottom plate to the top plate outside the MIM, per unit, in fF.

## Cause

The top-plate sheet on TopMetal1 covers each unit's bottom-plate margin and reaches over the gaps between the units. It ended at the outer units' own bottom plates, because the dummies' TopMetal1 stood 1.69 um away, so the outer units, mostly of group 1, lacked the fringe that the inner units have over their gaps. The Metal4 lines that take the bottom plates to their buses also cross the row gaps under the sheet, and a group's share of those crossings does not follow its unit count.

## Fix

The ring of dummies now stands 6.7 um from the array instead of 5.2 um, so the sheet reaches 1.49 um past every outer unit, as far as it reaches past an inner one. A Metal5 shield on vss fills each row gap, 0.25 um from the plates, and the space between the array and the dummies, so no Metal4 line is open to the sheet. The column gaps stay open. A shield there too cost 25 fF more on the group 1 bottom plate for no better match. The largest weight error is now 0.10 LSB, on the termination unit, and group 1 is within 0.01 LSB.

## Source of the figures

Each row comes from the extracted netlist of `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` on that version of `layout/newdip_cdac.tcl`, recorded at commit c019e75. The weight errors are computed from those capacitances with Cu = 15 fF.
