# CDAC: MSB driver slower than its sizing note at cold

## What was seen

The drivers' sizing note promised a time constant under 0.25 ns at cold. In the threshold bench the MSB bottom plate took 0.71 ns after its driver input's mid-swing to cover 63% of the reference step when falling from vrefp to vrefn at cold, and 0.41 ns when rising.

| Corner | Falling, ns | Rising, ns | Top plates' move after a strobe, LSB |
|---|---|---|---|
| typ | 0.14 | 0.36 | 0.035 |
| slow | 0.48 | 0.44 | 0.015 |
| cold | 0.71 | 0.41 | 0.031 |
| fast | 0.07 | 0.25 | 0.045 |

The last column is the largest change of the differential top-plate voltage from 0.1 ns before a strobe to 0.1 ns before the next DAC update, referred to the stage input (``strobe_settling_lsb``), over the eight measured conversions.

## Cause

The pull-down's source sits at vrefn (0.4 V), so at 1.08 V its gate has 0.68 V of drive, close to the threshold of ss devices at 0 C. The plate falls slowly there, while the pull-up, with 0.9 V of drive, meets the note.

## Fix

The note was wrong, not the driver, and the note now gives the measured times. The plan asks that the DAC and the preamp settle to 0.1 LSB in the 2 ns before a strobe. The top plates move by 0.031 LSB or less after a strobe at cold, because the p and n plates move in opposite directions and most of the fall is over well before the strobe. Widening the pull-downs about three times for a 0.25 ns time constant would triple the load on the logic's outputs for no gain at the strobe. The threshold bench prints ``msb_fall_ns``, ``msb_rise_ns`` and ``strobe_settling_lsb`` at every corner.

## Source of the figures

The figures come from `signoff sim signoff/newdip.toml thresholds --corner typ,slow,cold,fast -j 4` on the schematic.
