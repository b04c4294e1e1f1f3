# Boost base below vss at the start of tracking

## What was seen

A 300 ns run at cold that printed the largest gate-source, gate-drain and drain-source voltage of every device found the start device of each booster (MSTp, MSTn, MSTT) at 1.5 to 1.6 V, above vdd. The boost base fell to -0.43 V about 0.9 ns after sample rose, and the boost node fell from vdd to 0.62 V with it.

## Cause

When the pass device connects the boost node to the switch gate, the gate's capacitance takes its charge from the boost capacitor. The base was left floating by then, because its pull-down is released with hold, so the whole capacitor moved down until the input device turned on and pulled the base up to the input. The start device then saw its full gate voltage plus the undershoot.

## Fix, in part

Each booster now has a second base pull-down (MHp, MHn, MHT) driven by late_hold, the complement of track through a long-channel inverter, so the base stays at vss until the gate has begun to rise. The segment booster also got a 4 um pass device. This brought the segment boost base to -0.13 V at cold.

## Still open

The top booster's base still falls to -0.41 V, and the weak long-channel inverters C, F and G are kicked up to 0.37 V past a rail by the gates they drive. In the typical run the worst devices are MPG (drain-source 1.57 V), MSTT and MHT (gate-source 1.49 V) and MND (gate-source 1.36 V), each for a few hundred picoseconds. A start pulse that releases the base hold later, and small load capacitors on the delay nodes in place of long channels, are the next changes to try.

## Source of the figures

The figures in this note come from ngspice runs of the schematic, made while the block was designed.
