# SR latch metastable at the operating point

## What was seen

An ad-hoc run at ff, 1.32 V and 100 C with pd high and the comparator clock held low drew 143 uA from the StrongARM supply. Both outputs sat at 0.68 V for the whole 200 ns.

## Cause

With the clock low both latch nodes are reset high, so both NOR inputs from the inverters are low and the SR latch is a pair of cross-coupled NOR gates. The operating point solves to the symmetric metastable state, where both gates draw crowbar current. Nothing in a noiseless transient moves the latch off that point until a strobe arrives.

## Fix

A bench that holds the clock low, such as the power-down bench, must set the SR latch state with `.ic` on one output of the comparator (for example `.ic v(xcomparator.outp)=0`). With that line the same run drew 46 nA. The comparator bench sets `.ic v(outp)=0` for the same reason, although its first strobe would resolve the latch anyway.

## Source of the figures

The figures come from an ad-hoc run of the schematic at ff, 1.32 V and 100 C with pd high and the comparator's clock held low, made while the block was designed, before the project's first commit, bbfab37, which recorded this note. The powerdown bench, `signoff sim signoff/newdip.toml powerdown --corner fast --at temp=100 --samples 0 -j 1`, holds the comparator in that state today with the `.ic` of the fix.
