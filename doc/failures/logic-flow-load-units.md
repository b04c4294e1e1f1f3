# Placement stopped on the logic's output loads

## What was seen

The first run of the logic through the flow stopped in timing-driven global placement with `[CRITICAL RSZ-2008] buffering pin wire39/X: wire step options empty`, after the resizer had found 28 slew and 28 capacitance violations in a design of 274 cells. With timing-driven placement turned off, the routed paths ended in sg13g2_buf_16 output buffers with slopes of 4.3 ns.

## Cause

The SDC set `set_load 10` on every output, meant as 10 fF. An SDC takes its units from the Liberty, and the kit's Liberty counts capacitance in pF, so each output carried 10 pF.

## Fix

The SDC gives every load in pF. The analog pins carry the gate charge that flow/pin_loads.sp measures on the schematics, plus 10 fF of wire, and the other outputs carry 10 fF. Timing-driven placement then runs through.

## Source of the figures

The figures come from the flow bench, `make flow` (`signoff sim signoff/newdip.toml flow` in CI), on an SDC with its loads in fF, before commit d79e067 added the flow with loads in pF. That SDC is in no commit, and commit bf5c584 recorded this note. The loads that the SDC now gives come from `make flow-loads`.
