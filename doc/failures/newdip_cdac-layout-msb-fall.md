# CDAC layout: the drawn MSB plate fell up to 2.6 times slower than on the schematic

## What was seen

With the first drawn CDAC, whose drivers had fingers of 1.3 um for the pull-downs and 1.5 um for the pull-ups, the threshold bench gave the MSB plate's fall 2.6 times as long as on the schematic at slow, and at cold the top plates still moved by 0.60 LSB after a strobe. The plan asks the DAC and the preamp to settle to 0.1 LSB in the 2 ns before a strobe. Each drawn row below is one version of the script.

| Corner | Pull-down fingers of group 1 | msb_fall_ns | msb_rise_ns | strobe_kick_lsb | residue_max_v |
|---|---|---|---|---|---|
| slow | schematic, one of 13 um, no wire loads | 0.482 | 0.430 | 0.066 | 0.3738 |
| slow | ten of 1.3 um | 1.237 | 0.474 | 0.173 | 0.3876 |
| slow | five of 2.6 um | 1.030 | 0.490 | 0.073 | 0.3876 |
| slow | two of 6.5 um | 0.787 | 0.511 | 0.042 | 0.3876 |
| slow | one of 13 um | 0.631 | 0.547 | 0.038 | 0.3875 |
| cold | five of 2.6 um | 1.604 | 0.477 | 0.604 | 0.3885 |
| cold | three of 4.335 um | 1.364 | 0.497 | 0.349 | 0.3885 |
| cold | two of 6.5 um | 1.180 | 0.495 | none, see below | none |
| cold | one of 13 um | 0.927 | 0.528 | 0.107 | 0.3886 |

With two fingers of 6.5 um, ngspice stopped at cold with a time step too small at 733 ns, in the seventh conversion, after it had measured the MSB times.

## Cause

Two causes add up. The drawn group 1 bottom plate carries 85 fF of wiring capacitance, where the schematic carried none. 41 fF of it goes to vss, and the shield of the row gaps adds 16 fF of that, and 33 fF goes to the top plate and the other bottom plates. The pull-downs keep only about 0.68 V of gate drive above vrefn at the slow and cold corners, where a finger's current falls with its width. At cold a 13 um stack of the group 1 pull-down carries 132 uA as one finger, 104 uA as two, 77 uA as five and 62 uA as ten. The pull-ups, with 0.9 V of drive, slowed by 10 to 30% only.

## Fix

Each pull-down is drawn as the schematic's single finger, 13 um tall for group 1, so it carries the schematic's current. The widths of the schematic are unchanged, and its note on the pull-downs now says that they are drawn as one finger. At cold the top plates still move by 0.107 LSB under a strobe. That move, which the bench printed as ``strobe_settling_lsb`` and now prints as ``strobe_kick_lsb``, is mostly the latch's kick through the preamp. The settling fixture, which holds the latch's clock low, gives 2.82 ns to 0.1 LSB at cold, longer than the half cycle, set by the small groups rather than group 1 (doc/flow.md). This stands open.

## Source of the figures

The bench figures come from `signoff sim signoff/newdip.toml thresholds --corner CORNER --samples 0 -j 1` on each version of `layout/newdip_cdac.tcl` on the branch where the CDAC was drawn, with the schematic's estimated wire loads already taken out, and for the first row the same with `--schematic`. The currents come from `signoff sim benches/review/review.toml cdac_pulldown --corner cold --samples 0 -j 1`. The first slow rows were recorded at commit c019e75 and the rest of the table and the currents at commit 04e18f1. Those versions of the script are in no commit but the last, and the settling figure comes from `signoff sim benches/review/review.toml settling --corner cold --samples 0 -j 1` at commit aca6e35.
