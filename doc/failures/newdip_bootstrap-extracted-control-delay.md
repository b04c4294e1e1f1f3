# Bootstrapped switch: late segment opening after extraction

## What was seen

The first drawn version of the switch, with the repaired controls, met DRC and LVS, but its extracted netlist opened the segments much later than the schematic did. The sampler bench printed the following at the cold corner.

| Netlist | segment_delay_ps | top_drive_v | sfdr_db |
|---|---|---|---|
| Schematic | 1163 | 0.933 | 97.05 |
| First drawn version, extracted | 4310 | 0.718 | 65.58 |
| Drawn version with spaced control tracks, extracted | 2765 | 0.730 | 85.62 |

At the typical corner the same three netlists gave 728, 2609 and 1679 ps of segment delay and 100.78, 98.59 and 98.68 dB.

## Cause

The segments open only when hold and late_hold are both high, at the end of the chain of inverters C, D, E and F. Each of hold, track and late_hold reaches both segment boosters and crosses the centre line, so its track is about 110 um long. In the first version these tracks lay side by side at the minimum metal 3 pitch, and each inverter's input ran beside its own output. Magic found 30 fF between hold and track and 28 fF between track and late_hold, which switch in opposite directions, on top of 60 to 64 fF on each net in all. The segments then stayed closed past 17.5 ns, where en rises and the DAC drivers start to pull the bottom plates, so the drivers pulled against the input through the segments.

The top switches' gate drive fell from 0.93 V to 0.72 V at cold because gate_top carries 39 fF of wiring against the 3 fF that the schematic had estimated.

## Fix, in part

The gate channel now keeps an empty track between the long control tracks, and the output tracks and trunks of the control are ordered so that no inverter's input runs beside its output. This cut the coupling between hold and track to 8 fF and the total on hold to 37 fF, and brought the cold SFDR back to 85.62 dB. Shield tracks on vss between the long tracks were tried and added more load than they removed (68 fF on hold), and so were Metal5 lines in place of the long metal 3 tracks (39 fF on hold).

## Rest of the fix

At cold the segments still opened 2.76 ns after the top switches, later than the 2.5 ns between the fall of sample and the rise of en. The delay chain was then sized for the drawn loads on the edges at the fall of sample, together with the repair of the overstress on the drawn switch. The segments now open 1281 ps after the top switches at cold, as the design failure note "Bootstrapped switch: overstress and late segments on the drawn switch" describes in its results.

## Source of the figures

The schematic figures come from `signoff sim signoff/newdip.toml sampler --corner typ,cold --schematic --samples 0 -j 2`, the drawn ones from `signoff sim signoff/newdip.toml sampler --corner typ,cold --samples 0 -j 2` on the extracted layout of each version of `layout/newdip_bootstrap.tcl`, and the capacitances from the netlist of `signoff run signoff/bootstrap.toml --only pex`. The first part was recorded at commit 4ce8b68 and the rest of the fix at commit cfa280e.
