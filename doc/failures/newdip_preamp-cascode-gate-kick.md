# Cascode gates kicked by the latch, and the time step at vbn

## What was seen

With the cascoded preamp in place, sample 30 of the comparator bench's 30 mismatch samples at typ stopped with "Timestep too small" on vbn at 1.246 us, on a rising clock edge, as the design failure note on the preamp bias time step describes for earlier versions. The other 29 samples finished, so the row comparator_offset could not be judged.

A copy of the failing deck that recorded the bias nodes showed vbn moving by only 8 uV peak to peak over the ramps, while the cascode gates moved by 96 mV. The cascode gates had no capacitance of their own beyond their gates and the two small diodes, so each decision of the latch kicked the preamp's outputs, and through the cascodes' gate-drain capacitance the gates, by a tenth of a volt.

## Cause

The bounce of the cascode gates is real: it moves the pair's drains at every strobe and reaches the bleed gate diode through M17's gate-drain capacitance. The failure at vbn is numerical, as before, and it moved from sample to sample with every change of the cell, since each new instance shifts the mismatch draws of the instances after it.

## Fix

A 200 fF capacitor on the cascode gates holds them within 25 mV. Its first version was a 4 um by 4 um NMOS gate with its drain, source and bulk on vss. With it the loop bench, which holds five copies of the preamp, took about ten minutes at fast where it had taken under two, with the same phase margins. A 150 ns copy of that deck took as many time points either way, but 222 s of CPU with the MOS gate and 60 s without it, so the MOS capacitor cost Newton iterations at every point. A cap_cmim of 11.5 um by 11.5 um in its place took 51 s, and C3 is now that cap_cmim.

With C3, sample 15 stopped at a clock edge at 606 ns in the same way. Between the edges trap integration rang from point to point on the clock node by 0.2 mV. Damping trap with xmu = 0.4 let sample 15 finish but stopped sample 23 at 571 ns. Gear integration, or trap with the time step capped at 0.25 ns in place of the output grid's 0.5 ns, let both samples finish with the same offset to 0.02 uV. The bench now caps the step at 0.25 ns under trap, which took 70 s of CPU on sample 15 where gear took 83 s. All 30 samples at typ and the four corners then ran to the end, and the 29 samples that had finished without the cap gave the same offsets to 0.1 uV. The cap costs the comparator bench about 40% more CPU time a run. Treat a recurrence as this fault, as the earlier note advises.

## Source of the figures

The first failing sample comes from `signoff sim signoff/newdip.toml comparator --corner typ --samples 30 -j 3` at commit 34b2981, sample 15 from the same command at commit e12fc74, sample 23 from a run with xmu = 0.4 added to the bench at that commit, and the passing run from the same command at commit 08a672c. The bounce figures, the 150 ns decks and the single samples under each setting come from copies of those runs' decks and of the loop bench's deck at fast, run with ngspice on the schematic.
