# Power-down current still falling at 200 ns

## What was seen

With the logic as kit cells, the powerdown bench at fast and 100 C first averaged its supplies from 200 to 300 ns. The five 20-ns slices of that window gave 11.70, 8.15, 6.84, 6.35 and 6.18 uA, 70% apart, so the bench gave no `idd_ua`. The logic's current stayed at 5.58 uA in every slice. The references' current fell from 5.7 to 0.2 uA.

## Cause

The bench starts from zero, and its references charge their 2 nF decoupling through 10 ohm. That current decays with a 20 ns time constant from some 90 mA and stays above the stage's own leakage for about 300 ns. The stage had settled, and the bench had not.

## Fix

The powerdown bench starts the decoupling of vrefp, vrefn and vcm at their voltages, as the system's references are before a power-down, and averages from 150 to 250 ns. The slices then lie within 0.68% and the current is 6.09 uA. A run that started the decoupling at zero and averaged from 300 to 400 ns gave 6.08 uA, within 1.0%.

## Source of the figures

The figures come from `signoff sim signoff/newdip.toml powerdown --corner fast --at temp=100 --samples 0 -j 1` runs, with the drawn switch extracted and every other block and the kit cells as schematic, recorded at commit f80e1d4.
