# SR latch metastable at the operating point

## What was seen

An ad-hoc run at ff, 1.32 V and 100 C with pd high and the comparator clock held low drew 143 uA from the StrongARM supply. Both outputs sat at 0.68 V for the whole 200 ns.

## Cause

With the clock low both latch nodes are reset high, so both NOR inputs from the inverters are low and the SR latch is a pair of cross-coupled NOR gates. The operating point solves to the symmetric metastable state, where both gates draw crowbar current. Nothing in a noiseless transient moves the latch off that point until a strobe arrives.

## Fix

A bench that holds the clock low, such as the power-down bench, must set the SR latch state with `.ic` on one output of the comparator (for example `.ic v(xcomparator.outp)=0`). With that line the same run drew 46 nA. The comparator bench sets `.ic v(outp)=0` for the same reason, although its first strobe would resolve the latch anyway.

## Source of the figures

The figures in this note come from ngspice runs of the schematic, made while the block was designed.
