# StrongARM hysteresis from the SR latch

## What was seen

The first StrongARM drove a NAND SR latch straight from its latch nodes. In the comparator bench at typ, without mismatch, the decision changed at +2.7 mV on the up ramp and at -2.7 mV on the down ramp. The mean offset was zero, but each decision leaned toward the one before it by 2.7 mV at the comparator input.

## Cause

Each latch node drove one NAND input, and the other input of that NAND was the held output. The gate capacitance that a latch node sees depends on whether its NAND output is high or low, so the two latch nodes started every evaluation with unequal loads set by the previous decision. Referred back through the preamp gain of 5, the load difference acted as a 2.7 mV offset that changed sign with the held state.

## Fix

An inverter now buffers each latch node, and the SR latch is a NOR pair driven by the inverters. Both inverters sit in the same state at every rising clock edge, because the latch nodes are reset high, so the latch nodes see equal loads whatever the SR latch holds. With this change the up and down crossings agree to within 0.25 mV, about one step of the ramp.

## Source of the figures

The figures come from the comparator bench at typ without mismatch on the schematic, `signoff sim signoff/newdip.toml comparator --corner typ --samples 0 -j 1`, run while the block was designed, before the project's first commit, bbfab37, which recorded this note.
