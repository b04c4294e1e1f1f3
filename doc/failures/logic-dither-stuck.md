# Dither stuck at one sign under d_cosim

## What was seen

In the first stage and wakeup runs every conversion was dithered by -1: code 19 always became 18, and at level 32 code 16 became 15. The Icarus benches had passed, and a d_cosim run whose rst_n rose after the first clock edge gave both signs.

## Cause

The dither generator is reset by rst_n alone. In the stage benches rst_n is low from time zero and rises at 2 ns, before the first clock edge at 2.5 ns, so the Verilator model never sees an edge on rst_n or a clock edge while it is low. Its register starts at zero, and a zero state of the generator never leaves zero. Silicon whose flip-flops power up at zero, or that takes an upset into that state, would do the same.

## Fix

The generator reloads its seed when it finds itself at zero, on its next step. The sequence then runs in the Verilator model too, and the logic benches still pass.

## Source of the figures

The figures come from stage and wakeup runs of the d_cosim model on the schematic, on the design before the project's first commit, bbfab37, which recorded this note with the fix in place. `signoff sim signoff/newdip.toml stage --corner typ --samples 0 -j 1` at that commit gives both dither signs. The logic bench `make -s logic-bench` now compares every conversion's dither with a reference generator.
