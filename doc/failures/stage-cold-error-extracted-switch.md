# Reconstruction error at cold with the extracted switch

## What was seen

In the clean-clone CI run the stage bench gave a reconstruction error of 0.397 LSB at cold, against 0.016 to 0.023 LSB at typ, slow and fast. The row `function` (1 LSB) is met, but the error at cold is some twenty times larger than at the other corners. It follows the input's sign. The levels below zero read between -0.09 and -0.32 LSB and the levels above zero between +0.15 and +0.40 LSB, and within each half the conversions with a dither of +1 read further out than those with -1. The gain error at cold rose to 0.37%.

## Runs

Each run is `signoff sim signoff/newdip.toml stage --corner cold --samples 0 -j 1` on one version of the circuits, with the benches' back-end switch from the schematic.

| Bootstrapped switch | Preamp | error_lsb | gain_error_pct |
|---|---|---|---|
| Drawn with the resized control, extracted | With bleed sources and local mirrors | 0.397 | 0.368 |
| Same switch, schematic (`--schematic`) | With bleed sources and local mirrors | 0.022 | 0.159 |
| Drawn with the resized control, extracted | As before the bleed sources | 0.304 | 0.300 |
| First drawn version, extracted | With bleed sources and local mirrors | 0.437 | 0.396 |
| Drawn with the fix below, extracted | With bleed sources and local mirrors | 0.0115 | 0.168 |
| Same switch, schematic (`--schematic`) | With bleed sources and local mirrors | 0.0186 | 0.163 |

The error comes with the extracted switch, in both drawn versions, and not with the preamp. The first drawn version was in the stage benches of the earlier CI run too, where the row passed without its figure being recorded.

## Cause

The top plates are not back at vcm when the top-plate switches open. A short copy of the stage bench at cold, ten conversions with the top and bottom plates saved, shows the differential top-plate voltage at the sampling instant.

| Input (mV) | Top plates, extracted switch (mV) | Top plates, schematic switch (mV) |
|---|---|---|
| +492.2 | +0.579 | 0.000 |
| -492.2 | -0.173 | +0.001 |
| +242.2 | +0.204 | 0.000 |
| -335.9 | -0.118 | 0.000 |
| +398.4 | +0.168 | 0.000 |

The bottom plates track the input to within 0.05 mV in both. When tracking starts, the bottom plates step from the previous conversion's DAC levels to the input and kick the top plates through the CDAC, and the top-plate switches must pull them back to vcm before the sampling instant. On the drawn switch gate_top carries 39 fF of wiring, which takes a share of the top boost capacitor's charge, so the top switches' gate drive at cold is 0.730 V against 0.933 V on the schematic (the sampler bench's `top_drive_v`). The switches are then too slow to settle the kick within the tracking time, and what is left follows the input.

### Why the wiring costs 0.2 V

CBT is fully recharged in hold at cold. At the end of the hold phase boost_top stands 1.080 V above base_top, which is vdd, on both the extracted and the schematic switch, and in tracking MIT holds base_top at vcm to within 0.1 mV. The gate drive is therefore the voltage left across CBT once it has shared its charge with the nets that it lifts. The kick that pass_gate_top gives the undriven gate_top at the start of tracking, to -0.067 V, is over within a nanosecond and leaves no lasting change, so a kick on base_top or boost_top does not add to the loss.

The drive follows vdd CBT / (CBT + C), where C is the load that CBT effectively carries. At cold CBT is 218 fF, 1.1 times its typical value in the cap_wcs corner. The schematic's 0.933 V gives C = 34 fF, mostly the gates on gate_top, and the extracted switch's 0.730 V gives C = 105 fF. A capacitance from gate_top to a rail counts for more than its value, because gate_top rises from vss to vcm plus the drive, about 1.4 V, while CBT holds only 1.08 V. The capacitance to pass_gate_top counts for about 2.4 times its value, since pass_gate_top falls from the boost level to vcm while gate_top rises. The 8.7 fF to boost_top costs nothing, because MPT shorts the two nets in tracking. Taking wiring out of a copy of the extracted netlist shows the shares.

| Wiring taken out of the extracted netlist | top_drive_v at cold | C |
|---|---|---|
| None | 0.730 V | 105 fF |
| All of gate_top's, 39.2 fF | 0.866 V | 54 fF |
| gate_top to vdd and vss, 15.3 fF | 0.801 V | 76 fF |
| gate_top to pass_gate_top, 4.6 fF | 0.756 V | 93 fF |
| boost_top's, apart from gate_top, 19.1 fF | 0.754 V | 94 fF |

The gap between the two views shrinks only as 1/CBT when both carry the same CBT. With C 71 fF apart, CBT alone has to reach about 1.4 pF before the extracted drive comes within 0.05 V of the schematic's.

## Fix

- The drawing keeps the rails and pass_gate_top away from gate_top. MRT's vdd track in the gate channel ends at MRT instead of running beside gate_top's track to the centre line, pass_gate_top's trunk stands between MPT and MCT instead of on the centre line between gate_top's two trunks, and gate_top reaches the top switches on one trunk on the centre line. gate_top now carries 31.6 fF, with 3.3 fF to vdd, 6.9 fF to vss and 1.7 fF to pass_gate_top, and C falls to 86 fF.
- CBT is 1.035 pF typical, drawn as a mirrored pair of 30 um by 11.5 um plates below CG, one on each side of the centre line, and entered in the schematic as w=30u l=11.5u m=2. The kit's generator draws no plate wider than 30 um. The cell keeps its outline.

## Attempts

Attempts 1 and 2 ran copies of the cold deck of `signoff sim signoff/newdip.toml sampler --corner cold --samples 0 -j 1`, with and without `--schematic`, cut to four conversions with the booster's nets saved, with `ngspice -b`. They read the drive 14 ns into tracking, as the bench does. Attempt 3 is the fix, with the full bench.

| Attempt | What changed | top_drive_v at cold, extracted | Schematic with the same CBT | Difference |
|---|---|---|---|---|
| Before | | 0.730 V | 0.933 V | 0.203 V |
| 1a | CBT 16 um a side, 384 fF typical | 0.869 V | 1.000 V | 0.131 V |
| 1b | CBT 20 um a side, 600 fF | 0.936 V | 1.027 V | 0.092 V |
| 1c | CBT 40 um by 11.5 um, 690 fF | 0.953 V | 1.034 V | 0.081 V |
| 1d | CBT 72 um by 11.5 um, 1.24 pF, with 55 fF more on base_top for its larger plate | 1.005 V | 1.054 V | 0.049 V |
| 2 | Drawing as in the fix, CBT as before | 0.774 V | 0.933 V | 0.159 V |
| 3 | Drawing and CBT of the fix | 1.004 V | 1.049 V | 0.045 V |

Attempt 1 changed only the width and length of CBT in the netlist, and 1c and 1d are wider than the kit's generator draws. Attempt 1d meets the difference with almost no margin, and its plate would take most of the capacitor band. Attempt 2 alone recovers 0.044 V.

## Results

The fix meets the goals for the drive on the extracted switch and brings the reconstruction error at cold back to 0.0115 LSB (Runs above). Each figure below is extracted unless marked.

| Figure | typ | slow | cold | fast | Run |
|---|---|---|---|---|---|
| top_drive_v | 1.111 V | 1.005 V | 1.004 V, schematic 1.049 V | 1.214 V | `signoff sim signoff/newdip.toml sampler --corner CORNER --samples 0 -j 1`, with `--schematic` for the schematic |
| sfdr_db | 100.03, before 99.01 | 95.56, before 93.50 | 97.31, before 88.36 | 101.23, before 104.78 | the same run |
| segment_delay_ps | 756, before 816 | 1176, before 1257 | 1208, before 1281 | 509, before 558 | the same run |
| Overstress | 0.0817 V | 0.0710 V | 0.0720 V | 0.0841 V | `signoff sim signoff/newdip.toml overstress --corner CORNER -j 1` |
| Overstress, schematic | 0.1068 V | 0.1020 V | 0.1238 V | 0.1002 V | the same with `--schematic` |

The top plates are now settled at the sampling instant. A copy of the stage deck at cold on the fix, cut to ten conversions with the top plates saved, as in Cause, reads the differential top-plate voltage where sample falls through vdd/2.

| Input (mV) | Top plates, extracted switch (mV) | Top plates, schematic switch (mV) |
|---|---|---|
| +492.2 | +0.003 | 0.000 |
| -492.2 | -0.001 | +0.001 |
| +242.2 | +0.001 | 0.000 |
| -335.9 | -0.002 | 0.000 |
| +398.4 | +0.002 | 0.000 |

The drawn switch meets DRC and LVS, 70 devices and 20 ports, by `signoff run signoff/bootstrap.toml --only drc,lvs,pex -j 1`, and keeps its area of 7,115 um².

## Still open

The schematic now exceeds the overstress limit of 0.1 V at every corner, by 0.2 mV at fast and 24 mV at cold, while the extracted switch meets it with 16 mV to spare at worst. Without the wiring the schematic's control edges are faster and its gate drive is 1.049 V at cold. At the fall of sample MBT pulls base_top down faster than gate_top follows through MPT, which puts up to 1.307 V on MIT from gate to drain at typ. At cold MOT pulls pulldown_top down before gate_top, which puts 1.204 V on MRT from drain to source. Changes tried on copies of the schematic's overstress decks mostly move the stress between the two devices.

| Change to the schematic, CBT of the fix | Overstress at typ | Overstress at cold |
|---|---|---|
| None | 0.107 V, MIT gate to drain | 0.124 V, MRT drain to source |
| MBT 2 um | 0.088 V, MTp gate to drain | 0.172 V, MRT drain to source |
| MBT 1.5 um | 0.088 V, MTp gate to drain | 0.194 V, MRT drain to source |
| MOT 0.5 um | 0.133 V, MIT gate to drain | 0.125 V, MIT gate to drain |
| MRT 4 um | 0.115 V, MIT gate to drain | 0.109 V, MIT gate to drain |
| MBT 2 um and MRT 4 um | 0.081 V, MTp gate to drain | 0.095 V, MTp gate to drain |

MBT 2 um with MRT 4 um keeps the schematic under the limit at every corner, 0.094 V at slow and 0.083 V at fast as well, but the same widths edited into copies of the extracted decks give 0.113 V at typ, 0.098 V at cold, 0.099 V at slow and 0.120 V at fast, each on a half of MBT from gate to source, over the limit at typ and fast. A smaller CBT does not help either. A straight line between the schematic's cold overstress before and after the fix, with the charge-sharing relation above, puts the limit at a schematic drive of about 1.0 V at cold, from a CBT of about 370 fF typical, where the extracted drive would be about 0.89 V, 0.1 V below the schematic's. That is an estimate, not a run. The top booster's turn-off needs gate_top to fall with base_top and pulldown_top on the schematic, and that is not mended yet.

## Source of the figures

What was seen comes from the clean-clone `.ci/run` of commit 70febbe, and the note's figures were recorded at these commits: What was seen and the first rows of Runs at 9531639, the top plates before the fix in Cause at 271c95c, the two rows of the fix in Runs, Why the wiring costs 0.2 V, Fix, Attempts and Results at a1d08ff, the settled top plates at 40a126d, and Still open at 4038b15. The top-plate figures come from copies of that CI run's stage deck at cold, cut to ten conversions with the plates saved, one with the extracted switch and one with the schematic switch (`--schematic`). The drive figures before the fix come from the sampler bench at cold in the CI run and in a schematic run of the same bench, `signoff sim signoff/newdip.toml sampler --corner cold --samples 0 -j 1` with and without `--schematic`, which gave 0.73009 and 0.9328 V again on the version before the fix. The hold and tracking voltages across CBT and the wiring shares come from the four-conversion copies of attempt 1. The top-plate figures of the fix come from the decks of the two stage runs of the fix in Runs, cut in the same way and run with `ngspice -b`. The changes under Still open edited the widths of the devices, in the schematic or in both halves of the extracted devices, in copies of the decks of `signoff sim signoff/newdip.toml overstress --corner CORNER -j 1`, with and without `--schematic`, run with `ngspice -b` and read with the bench's own `benches/overstress_post.py`. Every other figure names its run in its table.
