# Bootstrapped switch: overstress and late segments on the drawn switch

## What was seen

The drawn switch met DRC and LVS, but the overstress row (bootstrap_overstress) gave 0.150 to 0.160 V above vdd on its extracted netlist at the four corners, against at most 0.1 V, while the schematic gave 0.067 to 0.076 V. The extracted switch also opened its segments 2765 ps after the top switches at cold, later than the 2.5 ns between the fall of sample and the rise of en.

At cold the worst device was a half of MPG, gate to source, at 300.2 ns, where sample rises. Its gate top_track fell to -0.151 V while its source top_late_hold stood at vdd. The same run showed these extremes.

| Net | Extreme at cold, extracted | When |
|---|---|---|
| top_track | -0.151 V and vdd + 0.140 V | rise and fall of sample |
| track | -0.129 V and vdd + 0.124 V | fall and rise of hold |
| base_top | -0.176 V | first rise of sample, while gate_top charges |
| gate_top | 1.397 V at most, against 1.59 V on the schematic | end of tracking |

## Cause

Two mechanisms add up, and neither is the weak inverter G on its own.

An inverter's input edge turns off the device that holds its output at a rail. The gate channel held the control chain in its own order, so each inverter's input track ran two tracks from its output track. Magic found 5.3 fF between sample_bar and top_track, 8.3 fF between hold and track and 6.9 fF between track and late_hold, against 25 to 38 fF on each of these nets in all. When sample_bar fell, it pulled top_track down through 5.3 fF while MNB was turning off and before MPB had turned on, so nothing held top_track at vss. A stronger B does not stop this, as attempt 1 shows, because the device that would hold the output is the one that the edge turns off.

The top boost base needs MHT on until gate_top has risen far enough for MIT to take the base to vcm. gate_top carries 39 fF of wiring against 3 fF in the schematic's old estimate, and it starts late because the weak B drives top_track slowly on its wiring. top_late_hold fell 0.7 ns after top_track, but gate_top reached vcm plus a threshold only about 1.9 ns after top_track, so MHT let go of the base while the gate was still charging from CBT. The base then followed boost_top down to -0.18 V. A faster MPT makes this worse, as attempt 2 shows, because it draws the gate charge from CBT sooner.

The segment delay comes from the same wiring. Each of delay_true, hold, track and late_hold carries 31 to 38 fF, and the small inverters C, D, E and F took two to four times their schematic time on each edge.

## Fix

- The control's output tracks, trunks and input tracks are reordered so that no inverter's input lies next to its output in any of the three. The weakly held top_track, hold and late_hold also lie next to no net that moves away from their rail while their small device holds them. The couplings between each inverter's input and output are now 0.3 to 3.0 fF.
- The chain is sized for its drawn loads only on the edges that set the segment delay, at the fall of sample. MNC is 0.6 um, MPD 2 um, MNE 1 um and MPF 1 um. The devices that act at the rise of sample keep their schematic sizes, so the boost bases are still held until the gates have risen. CD is 2.5 um a side, since the drawn delay_true track adds about 30 fF to it.
- CG is 6 um a side, 54 fF, so that MHT holds the top boost base until the drawn gate_top has risen. CBT moved down 2.65 um to make room for it, and the cell is 2.7 um higher.
- MNB is 0.3 um, so that it halves into two devices of the kit's smallest width and the turned device on the centre line is gone.

## Attempts

Attempts 1 to 5 edited a copy of the extracted netlist in the cold deck of `signoff sim signoff/newdip.toml overstress --corner cold`, and ran it with `ngspice -b run.sp`. Attempt 5 was also run on the schematic deck of the same command with `--schematic`. Their segment delay is taken from the overstress bench, at the later half of its three samples, with the sampler bench's criterion of a gate 0.4 V above its source. It is 1.2 to 1.3 times the sampler bench's figure on the same netlist. Attempts 6 and 7 are drawn versions of `layout/newdip_bootstrap.tcl`, run with `signoff sim signoff/newdip.toml overstress --corner cold` and with `signoff sim signoff/newdip.toml sampler --corner cold`, for attempt 7 with `--samples 0 -j 1`. Every figure is extracted unless marked.

| Attempt | What changed | Overstress at cold | Worst pair | Segment delay at cold |
|---|---|---|---|---|
| Drawn switch before | | 0.160 V | top_track to top_late_hold | 3.40 ns on the overstress bench, 2765 ps on the sampler bench |
| Diagnosis | Couplings between each inverter's input and output moved to vss, sizes as before | 0.149 V | base_top to top_track | |
| 1 | MPB 1 um and MNB 0.5 um, D and E doubled, CG 4.5 um | 0.137 V | top_track to top_late_hold | 2.84 ns |
| 2 | As 1, with MPT 4 um in place of the larger CG | 0.138 V | base_top to top_track | |
| 3 | As 1 with F doubled, CD and CF 2.5 um, CG 5 um, and the input to output couplings moved to vss | 0.100 V | base_top to top_track | 1.77 ns |
| 4 | As 3 with CG 6.5 um | 0.094 V | pulldown_top to vdd | 1.77 ns |
| 5 | Sizes of the fix with CG 6.5 um, couplings as in 3 | 0.077 V, schematic 0.071 V | pulldown_top to vdd | 1.78 ns |
| 6 | Sizes of the fix drawn, gate channel reordered | 0.076 V, typ 0.092 V | late_hold to vdd | 1367 ps on the sampler bench |
| 7 | Output tracks and trunks reordered as well, the fix | 0.078 V | pulldown_top to vdd | 1281 ps on the sampler bench |

Attempt 6 met the row, but at typ late_hold fell to -0.09 V when sample fell. Its input track lay next to top_track's, and its output track between top_track's and delay_true's, which all fall before late_hold rises while only the 0.3 um MNF holds it. Attempt 7 moved these.

## Results

The drawn switch of attempt 7 gives the figures below.

| Figure | typ | slow | cold | fast | Run |
|---|---|---|---|---|---|
| Overstress, extracted | 0.0707 V | 0.0665 V | 0.0778 V | 0.0658 V | `signoff sim signoff/newdip.toml overstress --corner CORNER -j 1` |
| Overstress, schematic | 0.0692 V | 0.0648 V | 0.0711 V | 0.0717 V | the same with `--schematic` |
| segment_delay_ps, extracted | 816 | 1257 | 1281 | 558 | `signoff sim signoff/newdip.toml sampler --corner CORNER --samples 0 -j 1` |
| sfdr_db, extracted | 99.01 | 93.50 | 88.36 | 104.78 | the same run |
| segment_delay_ps, schematic | | | 550 | 270 | `signoff sim signoff/newdip.toml sampler --corner CORNER --schematic --samples 0 -j 1` |
| sfdr_db, schematic | | | 95.92 | 102.33 | the same run |

The stronger drivers make the schematic, which has none of the wiring, open its segments sooner than before, 550 ps after the top switches at cold against 1163 ps. At fast they still open 270 ps after the top switches.

## Source of the figures

Each figure names its command in its table or paragraph. What was seen and attempts 1 to 7 were recorded at commits 6f78452 and cfa280e, the overstress rows of Results at commit cfa280e, the extracted sampler rows at commit 0bf52d2 and the schematic sampler rows at commit b148d6a. The design failure note on the cold reconstruction error gives the figures of the switch after its top boost capacitor grew.
