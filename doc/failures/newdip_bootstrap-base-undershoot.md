# Boost base below vss and kicked control nodes

## What was seen

The overstress bench (`signoff sim signoff/newdip.toml overstress`) prints the largest gate-source, gate-drain or drain-source voltage of any device in newdip_bootstrap. On the first cut it gave 1.567 V at typ, 0.37 V above vdd, and 0.38 V above vdd at fast (1.698 V). The worst devices were these:

| Device | Voltage at typ | What drove it |
|---|---|---|
| MPG, MNG | 1.567 V | top_late_hold kicked to -0.37 V by the falling edge at the input of the long-channel inverter G |
| MSTT, MHT | 1.49 V | top boost base at -0.33 V when tracking starts |
| MPF | 1.435 V | late_hold kicked to -0.24 V in the same way as G |
| MRp, MRn | 1.433 V | the gate discharge node pulled to vss while the segment gate was still at vin plus vdd |
| MND, MPD | 1.357 V | delay_true kicked by the long-channel inverter C |

At cold the cascodes MRp and MRn also saw 1.46 V for most of every tracking phase, because the node below them floated at one threshold under vdd while the gate sat at vin plus 0.97 V.

## Cause

The long-channel delay inverters C, F and G have a large gate-drain capacitance and a weak output, so a fast input edge pushes their output past a rail before they respond. When a booster's pass device connects the boost node to the gate, the gate charge comes out of the boost capacitor, and a 1 um base hold (MHT) could not keep the top base near vss. The gate discharge opened at the same edge that grounded the base, so MRp briefly held the whole boosted gate voltage.

## Fix

- C, F and G are now narrow minimum-length inverters whose delay comes from cap_cmim loads (CD, CF and CG), which also absorb the kicks.
- MBT and MHT are 3 um, like the segment base holds.
- The gate discharge of each segment booster is a NAND of hold and late_hold (MOp and MLp in series, MQp and MWp to vdd). In track the node under MRp sits at vdd, so MRp sees at most vin. At the start of hold, MBp first takes the base and with it the gate down by vin, and the discharge opens when late_hold rises.
- The buffers A and B and the top discharge MOT are smaller, so their edges kick sample_bar, top_track and gate_top by less than 0.1 V.

The overstress row (bootstrap_overstress) now gives 0.067 V at typ, 0.068 V at slow, 0.076 V at cold and 0.072 V at fast. The segments now open 0.72 ns after the top-plate switches at typ and 1.15 ns at cold, well before the DAC drivers take the bottom plates at F_3. The held-output SFDR is 100.3 dB at typ and 95.9 dB at cold.

## Source of the figures

Every figure comes from the schematic. The figures of the first part, to its fix, were recorded at the project's first commit, bbfab37, from runs of the switch before it. The first-cut overstress figures come from the overstress bench at typ and at fast on the first-cut switch, and the figures after the fix from `signoff sim signoff/newdip.toml overstress --corner typ,slow,cold,fast -j 1` and `signoff sim signoff/newdip.toml sampler --corner typ,cold --samples 0 -j 1` on the repaired switch, all recorded at commit 7e114d4.
