# CDAC layout: the drawn MSB plate fell 2.6 times slower than on the schematic

## What was seen

With the first drawn CDAC, whose drivers had fingers of 1.3 um for the pull-downs and 1.5 um for the pull-ups, the threshold bench at slow gave these figures.

| CDAC | msb_fall_ns | msb_rise_ns | strobe_settling_lsb | residue_max_v |
|---|---|---|---|---|
| Schematic, no wire loads | 0.482 | 0.430 | 0.066 | 0.374 |
| Drawn, fingers of 1.3 and 1.5 um | 1.237 | 0.474 | 0.173 | 0.388 |
| Drawn, fingers of up to 2.8 um | 1.030 | 0.490 | 0.073 | 0.388 |

The plan asks the DAC to settle to 0.1 LSB in the 2 ns before a strobe, which the first drawing missed at slow.

## Cause

Two causes add up. The drawn group 1 bottom plate carries 85 fF of wiring capacitance, where the schematic carried none. 40 fF of it goes to vss, and the shield of the row gaps adds 16 fF of that, and 33 fF goes to the top plate and the other bottom plates. The pull-downs keep only about 0.68 V of gate drive above vrefn at the slow and cold corners, so they work close to threshold, where narrow fingers lose current. The pull-up, with 0.9 V of drive, slowed by 10% only.

## Fix

The drivers are drawn with fingers of up to 2.8 um, 5 fingers for group 1's pull-downs instead of 10. The fall at slow is 1.03 ns, and the top plates move by 0.073 LSB after a strobe, within the 0.1 LSB of the plan. The widths of the schematic are unchanged.

## Source of the figures

`signoff sim signoff/newdip.toml thresholds --corner slow --samples 0 -j 1`, extracted for the drawn rows, and with `--schematic` for the first row. Each ran on the branch where the CDAC was drawn, with the schematic's estimated wire loads already taken out.
