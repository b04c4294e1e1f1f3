# Stage deck stopped with a smooth clock source

## What was seen

To cut CI's cost, the benches' clock was driven from a behavioural source with tanh edges of 50 ps at the pulse source's crossings, in place of the pulse source. A pulse source sets a breakpoint at each corner of its edges, and ngspice restarts its step at a tenth after each one. The threshold bench at typ took 186 s with the smooth clock against 272 and 285 s in two runs with the pulse source. The stage bench at typ then stopped with "timestep too small" at 512.7 ns.

## Cause

The d_cosim model of the logic posts its outputs 200 ps after each clock edge, and it cannot take back a time step, as its source says. With the pulse source every clock edge is a breakpoint, so the analog steps never run past an edge. Without the breakpoints the steps could run past the model's output events, which is the likely cause of the stop.

## Fix

The clock comes from the pulse source again, and CI keeps its cost. The attempt is recorded with the others in `doc/ci_cost.md`.

## Source of the figures

The smooth source is commit 98b50af and its revert commit 4700808. The stop comes from `signoff sim signoff/newdip.toml stage --corner typ --samples 0 -j 1` at commit 98b50af, and the threshold bench's times from `signoff sim signoff/newdip.toml thresholds --corner typ --samples 0 -j 1` on copies of the bench at commit 658f719 with either source, with the switch and CDAC extracted, on an 8-core Intel Xeon at 2.0 GHz under KVM that other runs shared.
