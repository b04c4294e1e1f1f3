# Benches

The benches in `benches/` are plain ngspice decks that `signoff` runs through `signoff/newdip.toml` and `signoff/bootstrap.toml`, each with a post script in Python where the figures need more than a `meas`. The long benches run the logic as its d_cosim model with the kit cells behind its bridges, and the power benches as its synthesised kit cells, as `doc/logic.md` describes. The drawn switch and CDAC are simulated with their extracted capacitance, and every other block from its schematic. This document gives the benches whose method a reader needs in order to trust their figures. `doc/ci_cost.md` gives their cost and their simulator settings.

## Power

The power bench runs the logic as its 239 kit cells on vddd, so its figure includes the logic. It starts from zero and averages every supply over conversions 3 and 4, once the bias and the amplifier's common mode have settled. It prints each supply's current in both conversions and the change, and gives `power_mw` only if the two conversions' power differs by less than 1%.

In the clean-clone CI run of commit 2ef17d8 the figures at typ were these.

| Supply | Conversion 3 (uA) | Conversion 4 (uA) | Change (uA) |
|---|---|---|---|
| vdd | 846.64 | 848.78 | 2.14 |
| vddd | 339.61 | 336.94 | -2.67 |
| vrefp | 7.33 | 8.17 | 0.84 |
| vrefn | -6.39 | -7.23 | -0.84 |
| vcm | 2.38 | 1.91 | -0.47 |

That is 1.4291 mW in conversion 3 and 1.4286 mW in conversion 4, 0.04% apart.

## Power-down current

The powerdown bench also runs the logic as its kit cells. It holds pd high with the clock running and starts the references' bench decoupling charged. It averages every supply from 150 to 250 ns, and gives `idd_ua` only if the averages of the five 20-ns slices of that window lie within 5% of each other.

In the same run, at fast and 100 C, the logic drew 5.59 uA, the analog supply 0.35 uA and the references 0.13 uA, and the slices lay within 0.48%.

`make review-dr3` runs the same bench with the clock gate's enable tied to vddd, so that the clock reaches all 50 flip-flops while they are held in reset. The logic then draws 547.1 uA and the stage 547.6 uA at fast and 100 C, so the clock gate saves 541.5 uA. That run was recorded at commit f80e1d4 on the schematic CDAC and took 5.5 CPU-minutes.

## Mismatch

In a mismatch sample every instance of a kit MOS device, cap_cmim and poly resistor draws its own mismatch. Copies made with `m` share one draw. The kit scales a MOS device's draw as one device of m times the area, but a cap_cmim's draw by the unit's own area, so m copies of a capacitor keep a single unit's sigma. The matched pairs of the preamp, the latch, the amplifier and the bias, each of the CDAC's 64 unit capacitors and each of the eight unit capacitors that make up the amplifier's two feedback capacitors Cf are therefore separate instances. One copy made with `m` remains, the preamp's tail source (m = 39), which needs no matching. The kit's cparasitic wire loads and the extracted wiring of the drawn switch and CDAC carry no mismatch. The extracted CDAC keeps each unit capacitor as its own instance.

Each mismatch row takes fixed-seed samples at the typical corner, and every sample must hold. The comparator bench takes 30, the threshold bench 10 and the sampler bench 5.
