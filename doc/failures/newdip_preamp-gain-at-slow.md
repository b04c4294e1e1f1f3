# Preamp gain short at slow and slow at cold

## What was seen

Biased from newdip_bias, the preamp with a 100 um by 0.25 um pair, 2.65 kohm loads and a 28-unit tail gave a gain of 4.53 at slow and an output time constant of 0.162 ns at cold. The plan asks for a gain of 5 or more and 0.15 ns or less, so that the latch's offset is divided by 5 and the top plates and the preamp settle within the 2 ns before each strobe.

## Cause

The gain is gm R and the time constant R C, so both targets together ask for gm over C, about 19% more at slow. At 100 C the pair runs in moderate inversion with its output common mode already 0.34 V below vdd. More tail current with a smaller load raised gm over C, but the gain stopped near 4.8 at slow, because a larger drop across the load left the pair's output conductance comparable with the load's.

## Attempts

| Change | Gain at slow | Time constant at cold (ns) | Offset sigma at typ (mV) |
|---|---|---|---|
| None | 4.53 | 0.162 | 1.75 |
| Pair 80 um by 0.13 um, 2.9 kohm, 34-unit tail | 5.06 | 0.142 | 3.74 |
| Pair as before, 2.4 kohm, 40 to 48-unit tail | 4.56 to 4.80 | 0.120 to 0.143 | not run |
| Pair as before, 2.3 kohm, 52-unit tail from vbn, PMOS bleed | 5.14 | 0.143 | 2.38 |
| As above, 39-unit tail from a local mirror | 5.14 | 0.144 | 2.36 |
| As above, bleed gates on a local PMOS diode | 5.14 | 0.144 | 1.84 |

The minimum-length pair met both targets but doubled the offset sigma, since the kit's mismatch grows quickly at short channel, so it was dropped.

## Fix

Two PMOS sources, M7 and M8, each five units of the bias PMOS at half its length, now carry a quarter of each side's current from vdd. The load resistors then take a larger value for the same drop. The tail later moved to a local mirror, as the design failure note on the bias start-up bench describes, and kept its current with 39 units. With the final preamp the tail carries 368 uA at typ and each bleed source 47 uA, read with meters added to a copy of the CI run's comparator deck at typ. The bleed gates later moved from vbp to a local PMOS diode, as the design failure note on the time-step failure at vbn describes, with the same bleed current. The offset sigma then came to 1.84 mV, against 1.75 mV before the bleed sources, inside the plan's 2.5 mV design figure. With its local mirror and that diode the preamp draws 0.50 mW at typ in place of 0.28 mW. The loop bench's phase margins at fast are 74.4 and 62.3 degrees, against 73.7 and 56.7 degrees before.

## Source of the figures

The gains and time constants come from `signoff sim signoff/newdip.toml comparator --corner slow,cold --samples 0 -j 2` on the schematic, the sweeps between them from copies of those decks with the preamp's sizes changed, and the offsets from `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 3`. The power and the phase margins come from `signoff sim signoff/newdip.toml comparator startup loop powerdown --corner typ,slow,cold,fast --samples 0 -j 4` with the final preamp. The attempts were recorded at commit f95f095, the local tail mirror at commit 3a05fa4, the local bleed diode at commit 4e60dbf and the measured currents at commit f4c2fa9.
