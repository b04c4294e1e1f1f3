# Bootstrapped switch layout

The bootstrapped switch `newdip_bootstrap` is drawn by the Magic Tcl script `layout/newdip_bootstrap.tcl` from the kit's own device generators (Magic's sg13g2 technology). The script places and wires every device by hand and writes `build/layout/newdip_bootstrap.gds`, which is not committed. It reads the drawing procedures that it shares with the CDAC's script, such as the grid rounding, the via cuts and the routing tracks, from `layout/draw.tcl`.

![Layout of newdip_bootstrap](plots/newdip_bootstrap_layout.png)

The picture is drawn by `scripts/plot_layout.py` from the GDS of the committed script.

## Floorplan

The drawn cell is 133.1 um wide and 53.5 um high, 7,115 um² by the area figure of `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1`, recorded at commit 6f78452. The p half lies left of the vertical centre line x = 0 and the n half is its mirror image. Every drawing procedure of the script paints a shape together with its mirror image, so the n half is the p half mirrored net for net, with vinp, topp and botp1 to botp6 renamed vinn, topn and botn1 to botn6.

| Band, bottom to top | Contents |
|---|---|
| Capacitors | CBp under the segment booster, CBn mirrored; on the centre line CD, CF and CG, and below them the two halves of CBT |
| Gate channel | 17 metal 3 tracks that take the booster row's gates, with empty tracks between the long control tracks |
| Booster row | Top booster next to the centre line, then the control inverters, then the segment booster with its NAND pull-downs |
| Source and drain channel | Metal 3 tracks that take the booster row's sources and drains, and the segment row's gates and sources |
| Segment row | The six segments of the half in one row of fingers, the top switch MTp next to the centre line |
| Bottom-plate bars | One metal 3 bar for each segment, and the topp and vcm tracks of the top switch |

Each device has its gate contacts below its channel and its sources and drains above it. A gate goes down on metal 2 to a metal 3 track of the gate channel, a source or drain goes up on metal 2 to a track of the source and drain channel, and metal 4 trunks join the two channels. Metal 5 and TopMetal1 carry only the capacitor plates and their straps.

The control's hold, track and late_hold reach both segment boosters and cross the centre line, so their tracks are about 110 um long. sample_bar, top_track, top_late_hold and sample cross the top booster to the centre line. Each control net has three places: an output track in the source and drain channel, a metal 4 trunk between the channels, and an input track in the gate channel. The script orders all three so that no inverter's input lies next to its output. The edge at an inverter's input turns off the device that holds its output at a rail, so a coupled input edge pushes the output past that rail. The weakly held nets top_track, hold and late_hold also lie next to no net that moves away from their rail while their small device holds them.

| Gate channel track, from the bottom | Net | Output track | Trunk slot |
|---|---|---|---|
| 2 | delay_true | 2 | 1 |
| 4 | track | 8 | 7 |
| 6 | sample_bar | 5 | 4 |
| 8 | hold | 4 | 3 |
| 10 | late_hold | 6 | 5 |
| 12 | top_late_hold | 7 | 6 |
| 14 | sample | none, a port | none |
| 16 | top_track | 10 | 9 |

Output tracks 3 and 9 and trunk slots 2 and 8 stay empty, and the odd tracks of the gate channel stay empty along the long control tracks. In earlier versions the gate channel held the chain in its own order, so each inverter's input ran two tracks from its output, and the extracted switch put up to 0.160 V of overstress on its devices, as the design failure note on the overstress of the drawn switch describes.

The top booster and the control are shared by both halves. Each of their devices is drawn as a pair of half-width devices, one in each half, on tracks that cross the centre line, so LVS merges each pair into the schematic's device. MNB is 0.3 um wide so that it halves into two devices of the kit's smallest width, 0.15 um. The shared capacitors CD, CF and CG sit on the centre line, one above the other. CF and CG take their top plates out sideways on TopMetal1, and their bottom plates join CD's on Metal5. CBT is drawn below them as a mirrored pair of 30 um by 11.5 um plates, one on each side of the centre line, since the kit's generator draws no plate wider than 30 um. Its plates sit 3.15 um below CG's, which leaves the TopMetal1 space of 1.64 um between CBT's top straps and CG.

Every femtofarad on gate_top takes a share of CBT's charge, and one to a rail or to pass_gate_top costs more than its value, as the design failure note on the cold reconstruction error describes. So MRT's vdd track in the gate channel ends at MRT, pass_gate_top's trunk stands between MPT and MCT, and one trunk on the centre line takes gate_top to the top switches. Neither vdd nor pass_gate_top runs beside gate_top's track from MRT to the centre line.

## Segments

The segments are one row of 32 fingers of 0.6 um by 0.13 um, in the ratio of their capacitors.

| Segment | Bottom plate | Fingers | Width |
|---|---|---|---|
| MSp1 | botp1 | 16 | 9.6 um |
| MSp2 | botp2 | 8 | 4.8 um |
| MSp3 | botp3 | 4 | 2.4 um |
| MSp4 | botp4 | 2 | 1.2 um |
| MSp5 | botp5 | 1 | 0.6 um |
| MSp6 | botp6 | 1 | 0.6 um |

Sources and drains alternate along the row and every source is on vinp, so the row is one unbroken diffusion with every finger in the same surroundings. The one-finger segments 5 and 6 end the row. A dummy finger with all of its terminals on vss stands at each end of the row, and a substrate guard ring on vss encloses the row with its dummies. The top switch MTp has a guard ring of its own, whose inner side it shares with MTn on the centre line.

Substrate taps run along the booster row, and each n-well has a tap strip on its own bulk net: boost_p and boost_top for the boosters' PMOS devices, vdd for the control and the NAND pull-ups.

## How you run it

| Command | What it does |
|---|---|
| `make layout` | Draws the cell in Magic in batch and writes `build/layout/newdip_bootstrap.gds` |
| `make check` | Draws the cell, then runs the pytest cases, among them the mirror check |
| `signoff run signoff/bootstrap.toml` | DRC, LVS, extraction, the held-output SFDR at every corner on the extracted switch, and the planted fault |
| `signoff extract signoff/bootstrap.toml newdip_bootstrap` | Writes the extracted netlist, capacitance only, to `build/extracted/newdip_bootstrap.spice` |
| `make doc/plots/newdip_bootstrap_layout.png` | Draws the picture above |

The mirror check, `tests/test_layout_symmetry.py`, extracts the nets of the GDS with KLayout and compares every net with the net at its mirror image, layer by layer, and every other layer with its mirror. Its own small cases in `tests/cases/mirror_*.txt` show that it fails on a shape drawn longer on one side, a missing via and a wrongly named mirror.

Every stage bench of `signoff/newdip.toml` simulates the extracted switch, through its `[[cell]]` entry with `parasitics = "c"`. The schematic no longer carries the estimated wire loads of the boosted gates.

The planted fault `tests/faults/bootstrap_segment_contact.patch` leaves the last drain contact of segment 1 off its bar, as a slip in the script's segment table would. LVS of `signoff/bootstrap.toml` fails on it.

## Results

The figures of this section were recorded at commit a1d08ff, where the top boost capacitor grew to 1 pF, unless a row names another commit. The later drawing commits, among them 4777a51, which moved the shared procedures to `layout/draw.tcl`, write the same GDS.

| Check | Result | Run |
|---|---|---|
| KLayout DRC, one thread | 0 errors | `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1` on the final script |
| LVS, Magic and netgen | 70 devices and 20 ports match | the same run, recorded at commit 28f749c and again at a1d08ff (the design failure note on the cold reconstruction error) |
| Extracted wiring | 416.0 fF in all, capacitance only | the same run |
| Planted fault | LVS fails on it | `signoff run signoff/bootstrap.toml --only faults -j 1`, recorded at commit 28f749c |
| Mirror check | 0 differences over 44 nets | `make check`, recorded at commit 608509b |

The extracted wiring on the nets that the schematic's estimates once covered, and on the control chain, is given below.

| Net | Extracted wiring | Schematic estimate |
|---|---|---|
| gate_p, gate_n | 22.9 fF each, recorded at commit 4ce8b68 | 5 fF each |
| gate_top | 31.6 fF | 3 fF |
| delay_true, hold, track, late_hold | 31.6, 33.0, 30.0 and 39.0 fF | none |
| sample_bar, top_track, top_late_hold | 31.5, 21.3 and 32.8 fF | none |

The control chain is sized for these loads on the edges that set the segment delay, and CG keeps the top boost base held until the drawn gate_top has risen. CBT, 1.035 pF, is sized for the drawn gate_top, so that the top switches' gate drive at cold is 1.004 V on the extracted switch and 1.049 V on the schematic (`top_drive_v` of the sampler bench at cold). The overstress row comes from `signoff sim signoff/newdip.toml overstress --corner CORNER -j 1`, with the extracted switch, and with `--schematic` on the schematic. The held-output SFDR and the segment delay come from `signoff sim signoff/newdip.toml sampler --corner CORNER --samples 0 -j 1` with the extracted switch, all on the final script. These sampler runs used the bench's earlier setting, reltol 1e-3 and a 100 ps maximum step. doc/ci_cost.md gives the sampler's present bench.

| Corner | Overstress, schematic | Overstress, extracted | sfdr_db, extracted | segment_delay_ps, extracted |
|---|---|---|---|---|
| typ | 0.1068 V | 0.0817 V | 100.03 | 756 |
| cold | 0.1238 V | 0.0720 V | 97.31 | 1208 |
| slow | 0.1020 V | 0.0710 V | 95.56 | 1176 |
| fast | 0.1002 V | 0.0841 V | 101.23 | 509 |
| Limit or goal | 0.1 V or less | 0.1 V or less | 64 dB or more | below 2500, the goal |

The worst extracted device is a half of MBT at every corner, gate to source, at the fall of sample. sample_bar overshoots vdd by about 40 mV as it rises, while boost_top, still falling, pulls base_top through CBT 30 to 40 mV below vss. The segments open before en rises 2.5 ns after the fall of sample at every corner. The schematic, which has none of the wiring, opens them 537 ps after the top switches at cold and 251 ps at fast, still after the top switches, with 97.22 and 103.32 dB of held-output SFDR, from `signoff sim signoff/newdip.toml sampler --corner cold --schematic --samples 0 -j 1` and the same at fast. The sampler bench also loads the switch with `newdip_cdac`, which is now drawn too, as `doc/cdac_layout.md` describes, so the held-output SFDR row is judged on both drawn blocks.

The schematic exceeds the overstress limit at every corner, by 0.2 mV at fast and by 24 mV at cold. Without the wiring its control edges are faster and its gate drive is higher, so at the fall of sample MBT pulls base_top down faster than gate_top follows, which puts up to 1.307 V on MIT from gate to drain at typ, and at cold MOT pulls pulldown_top down before gate_top, which puts 1.204 V on MRT from drain to source. The row is judged on the extracted switch, which meets it at every corner, and this stands open.
