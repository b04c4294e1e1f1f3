# CDAC: MSB driver slower than its sizing note at cold

## What was seen

The drivers' sizing note promised a time constant under 0.25 ns at cold. In the threshold bench the MSB bottom plate took 0.71 ns after its driver input's mid-swing to cover 63% of the reference step when falling from vrefp to vrefn at cold, and 0.41 ns when rising.

| Corner | Falling, ns | Rising, ns | Top plates' move while the latch is strobed, LSB |
|---|---|---|---|
| typ | 0.14 | 0.36 | 0.035 |
| slow | 0.48 | 0.44 | 0.015 |
| cold | 0.71 | 0.41 | 0.031 |
| fast | 0.07 | 0.25 | 0.045 |

The last column is the largest change of the differential top-plate voltage from 0.1 ns before a strobe to 0.1 ns before the next DAC update, referred to the stage input, over the eight measured conversions. The bench then printed it as ``strobe_settling_lsb`` and now prints it as ``strobe_kick_lsb``, since comp_clk is high over that window and the move is mostly the latch's kick through the preamp.

## Cause

The pull-down's source sits at vrefn (0.4 V), so at 1.08 V its gate has 0.68 V of drive, close to the threshold of ss devices at 0 C. The plate falls slowly there, while the pull-up, with 0.9 V of drive, meets the note.

## Fix

The note was wrong, not the driver, and the note now gives the measured times. The plan asks that the DAC and the preamp settle to 0.1 LSB in the 2 ns before a strobe. The top plates moved by 0.031 LSB or less under a strobe at cold, and the pull-downs were kept, on the reading that the p and n plates move in opposite directions and most of the fall is over well before the strobe. That reading rested on the move under the strobe, which is no settling figure. On the drawn CDAC the settling fixture, which holds the latch's clock low, gives 2.82 ns to 0.1 LSB at cold, set by the small groups' slow fall, as doc/flow.md describes, and the pull-downs stand open there. The threshold bench prints ``msb_fall_ns``, ``msb_rise_ns`` and ``strobe_kick_lsb`` at every corner.

## Source of the figures

The figures come from `signoff sim signoff/newdip.toml thresholds --corner typ,slow,cold,fast -j 4` on the schematic, recorded at commit bc6482b, and the settling figure from `signoff sim benches/review/review.toml settling --corner cold --samples 0 -j 1` at commit aca6e35.
