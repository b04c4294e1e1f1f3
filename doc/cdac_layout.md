# CDAC layout

The CDAC `newdip_cdac` is drawn by the Magic Tcl script `layout/newdip_cdac.tcl` from the kit's own device generators, in the style of the bootstrapped switch's script that `doc/layout.md` describes. `make layout` draws both cells and writes `build/layout/newdip_cdac.gds`, which is not committed.

![Layout of newdip_cdac](plots/newdip_cdac_layout.png)

The picture is drawn by `scripts/plot_layout.py` from the GDS of the committed script, with `make doc/plots/newdip_cdac_layout.png`.

## Floorplan

The drawn cell is 109.1 um wide and 57.9 um high, by the run of `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` recorded at commit 04e18f1. The p half lies left of the vertical centre line x = 0 and the n half is its mirror image, net for net, with topp, botp1 to botp6 and dacp1 to dacp5 renamed topn, botn1 to botn6 and dacn1 to dacn5. The one exception is the termination driver's gate, which is en in the p half and term in the n half, as in the schematic. The enable inverter is shared by the halves, so each half draws one device of half the schematic's width, and LVS merges each pair.

| Band, bottom to top | Contents |
|---|---|
| Pull-down channel | Metal 3 tracks for nmid, one bot track for each group, vrefn and vss |
| Pull-down row | MNEp1 to MNEp6 and MNDp1 to MNDp6, each a single finger as in the schematic, gates on top, with a substrate tap strip on vss below |
| Gate channel | enable_bar, the dacp1 to dacp5 segments (term in the n half), en |
| Pull-up row | MPEp1 to MPEp6 and MPDp1 to MPDp6 in fingers of up to 2.25 um, and the inverter's halves at the centre line, in one n-well on vrefp with its tap strip above |
| Pull-up channel | vrefp, the pmid segments and enable_bar's output |
| Bottom-plate buses | botp1 to botp6 on metal 3, under the lower row of dummies |
| Array | 32 units in 8 columns and 4 rows, in a ring of 28 dummies |

The drivers sit under the array, from the centre line out the inverter and then groups 6 to 1, each group's pull-up pair above its pull-down pair. The pull-down row's gates come up and the pull-up row's gates come down into the gate channel between them, and each row takes its sources and drains away from that channel, so no gate wire runs beside a source or drain wire. A pull-down's drain reaches its group's bus on a metal 4 trunk in a gap between the array's columns.

The pull-downs keep only about 0.68 V of gate drive above vrefn at the slow and cold corners, where a finger's current falls with its width. With its drain at 0.65 V, a 13 um stack of the group 1 pull-down carries 132 uA at cold as one finger, 104 uA as two, 77 uA as five and 62 uA as ten, from `signoff sim benches/review/review.toml cdac_pulldown --corner cold --samples 0 -j 1`, recorded at commit 04e18f1. Each pull-down is therefore drawn as the schematic's single finger, 13 um tall for group 1, which sets the height of the pull-down row. The design failure note on the drawn MSB plate's fall gives the steps that led there.

## Array

Each unit is a 3.11 um square cap_cmim of the kit's generator, Cu = 15 fF, its own instance as in the schematic. The units stand at a pitch of 5.2 um, and the groups are placed in common centroid.

| Row, top first | Columns 1 to 8 |
|---|---|
| 4 | 1 2 1 3 3 1 2 1 |
| 3 | 1 1 2 4 6 2 1 1 |
| 2 | 1 1 2 5 4 2 1 1 |
| 1 | 1 2 1 3 3 1 2 1 |

Each group is point-symmetric about the centre of the array, so a linear gradient of the capacitance per area, in any direction, moves the mean of every group by the same amount and leaves the ratios as drawn. Groups 5 and 6 have one unit each, so they take the two places next to the centre, and each is the other's image. The mirrored n half has the same property about its own centre.

A unit's bottom plate leaves through a Via4 in its lower margin to a metal 4 line that runs down to the group's bus. In each column every group has one line, at an offset from the column's centre that belongs to the group, so no two groups' lines meet. The top plates are joined by one TopMetal1 sheet over the 32 units of a half.

The dummies have both plates on vss, which the LVS check drops as shorted devices. Their bottom plates are joined in Metal5 across the gaps of the ring and their top plates by a TopMetal1 ring, with a TopVia1 in each gap. The dummies next to the array stand 6.7 um from the outer units, centre to centre, instead of one pitch, so that the top-plate sheet can reach 1.49 um past the outer units, as far as it reaches past the inner ones, and still keep the 1.64 um TopMetal1 space. A Metal5 shield on vss fills each row gap, 0.25 um from the plates, and the space between the array and the ring, so the metal 4 lines see the sheet only through the 0.25 um slots beside the shield. The column gaps, which no line crosses, stay open. Without these the top-plate fringe weighted the groups by their place in the array, as the design failure note on the top-plate fringe describes.

## Results

The figures of this section were recorded at commit 04e18f1 unless they name another.

| Check | Result | Run |
|---|---|---|
| KLayout DRC, one thread | 0 errors | `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` on the final script |
| LVS, Magic and netgen | 91 devices and 54 nets match uniquely, after merging | the same run |
| Area | 6,313 um² | the same run |
| Extracted wiring | 558.0 fF in all, capacitance only | the same run |

The extracted wiring of each p-side net that the schematic's estimates once covered is given below, with the coupling of each bottom plate to the top plate outside the MIM, per unit. The n side is the same. The schematic carried 12 fF on each top plate and 6, 4 and 2 fF on the bottom plates of groups 1 to 3.

| Net | Wiring in all | Of it to vss | Top-plate coupling per unit |
|---|---|---|---|
| topp | 47.95 fF | 28.84 fF | |
| botp1 | 84.56 fF | 41.19 fF | 0.597 fF |
| botp2 | 56.97 fF | 20.15 fF | 0.591 fF |
| botp3 | 34.37 fF | 10.52 fF | 0.608 fF |
| botp4 | 29.03 fF | 5.83 fF | 0.576 fF |
| botp5 | 21.05 fF | 4.08 fF | 0.596 fF |
| botp6 | 18.38 fF | 5.38 fF | 0.645 fF |

With Cu = 15 fF the top-plate couplings move the weight of group 1 by 0.004 LSB of the 10-bit converter and the termination unit's by 0.10 LSB, the largest.

Every stage bench of `signoff/newdip.toml` and the sampler bench of `signoff/bootstrap.toml` simulate the extracted CDAC through its `[[cell]]` entry with `parasitics = "c"`. Its netlist keeps each unit as its own cap_cmim, so the mismatch samples still draw one mismatch for each unit. The schematic no longer carries the estimated wire loads.

The figures below are extracted for the switch and the CDAC, with every other block as schematic. The earlier figures, with the schematic CDAC and its wire loads, are those of the clean-clone CI run of commit 5008d4b.

| Bench and corner | Figure | Schematic CDAC | Drawn CDAC | Run | CPU time |
|---|---|---|---|---|---|
| sampler, cold | sfdr_db | 95.32 | 96.32 | `signoff sim signoff/bootstrap.toml sampler --corner cold --samples 0 -j 1` | 279 s |
| sampler, slow | sfdr_db | 95.30 | 96.52 | `signoff sim signoff/bootstrap.toml sampler --corner slow --samples 0 -j 1` | 296 s |
| sampler, typ | sfdr_db | 100.86 | 101.23 | `signoff sim signoff/bootstrap.toml sampler --corner typ --samples 0 -j 1` | 296 s |
| sampler, fast | sfdr_db | 100.99 | 106.12 | `signoff sim signoff/bootstrap.toml sampler --corner fast --samples 0 -j 1` | 295 s |
| thresholds, slow | residue_max_v | 0.374 | 0.3875 | `signoff sim signoff/newdip.toml thresholds --corner slow --samples 0 -j 1` | 79 s |
| thresholds, slow | attenuation | 0.608 | 0.606 | the same run | |
| thresholds, slow | msb_fall_ns, msb_rise_ns | 0.48, 0.44 | 0.63, 0.55 | the same run | |
| thresholds, slow | strobe_kick_lsb, then named strobe_settling_lsb | 0.015 | 0.038 | the same run | |
| thresholds, cold | residue_max_v | 0.375 | 0.3886 | `signoff sim signoff/newdip.toml thresholds --corner cold --samples 0 -j 1` | 80 s |
| thresholds, cold | msb_fall_ns, msb_rise_ns | 0.71, 0.41 | 0.93, 0.53 | the same run | |
| thresholds, cold | strobe_kick_lsb, then named strobe_settling_lsb | 0.031 | 0.107 | the same run | |
| stage, cold | residue_max_v | 0.312 | 0.3244 | `signoff sim signoff/newdip.toml stage --corner cold --samples 0 -j 1` | 535 s |
| stage, cold | error_lsb | 0.012 | 0.157 | the same run | |
| stage, cold | gain_error_pct | 0.167 | 3.425 | the same run | |
| loop, fast | pm_deg, cm_pm_deg | 74.4, 62.3 | 74.4, 62.3 | `signoff sim signoff/newdip.toml loop --corner fast --samples 0 -j 1` | 52 s |
| overstress, fast | overstress_v | 0.084 | 0.0841 | `signoff sim signoff/newdip.toml overstress --corner fast --samples 0 -j 1` | 109 s |

The schematic CDAC's MSB times and settling come from the design failure note on the MSB driver at cold. The CPU times are those of single runs on the shared 8-core Intel Xeon at 2.0 GHz (KVM), recorded with the loop and overstress rows at commit 742733a. With the schematic CDAC the same runs took 241 s for the sampler at cold, 75 s for the thresholds at cold and 461 s for the stage at cold, as the simulator settings of doc/ci_cost.md give, so the extracted CDAC adds about 7 to 16% to each. The held-output SFDR row of `signoff/bootstrap.toml` is now judged on the drawn switch and the drawn CDAC, and `signoff run signoff/bootstrap.toml -j 2` met it at every corner, from 96.32 dB at cold to 106.12 dB at fast, in 20 CPU-minutes on the same machine, recorded at commit f26564b.

The drawn units carry about 0.6 fF each from bottom to top plate outside the MIM, through the top-plate sheet over the bottom plate's margin and the gaps, 19.1 fF on the 480 fF of a half, or 4% more than the schematic's units. The amplifier's feedback capacitors are still the schematic's units, so the residue gain rises, and the stretch row on the residue gain error, 3% or less, is missed at cold with 3.425%. The other groups' couplings differ from group 1's by up to 0.05 fF per unit, which gives the weight errors above, up to 0.10 LSB. The reconstruction error at cold rose to 0.157 LSB, of the size of those weight errors and within its limit of 1 LSB. The gain error stands open until the amplifier's feedback capacitors are drawn from the same unit under the same sheet.

At cold the top plates move by 0.107 LSB while the latch is strobed. comp_clk is high over that window, so the move is mostly the latch's kick back through the preamp and is no measure of the DAC's settling. The settling fixture, which holds the latch's clock low, gives the DAC and the preamp's settling at every corner (doc/flow.md). The drawn MSB plate carries 85 fF of wiring that the schematic did not have, and its pull-down is the schematic's. The residue ranges stay within their limit, since the stage's redundancy takes the late decisions.

## How you run it

| Command | What it does |
|---|---|
| `make layout` | Draws the switch and the CDAC in Magic in batch and writes their GDS to `build/layout/` |
| `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` | DRC, LVS and extraction of both cells |
| `signoff extract signoff/bootstrap.toml newdip_cdac` | Writes the extracted netlist, capacitance only, to `build/extracted/newdip_cdac.spice` |
| `make doc/plots/newdip_cdac_layout.png` | Draws the picture above |
