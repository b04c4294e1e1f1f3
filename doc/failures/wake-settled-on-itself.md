# Wake-up judged against its own end

## What was seen

The wake-up bench took the settled residue of each dither sign as the mean of the run's own last three conversions with that sign. A stage that woke into a steady wrong state, with an offset, a wrong code or a clipped output, would have counted as settled from its first conversion, and both wake-up rows would have passed.

## Cause

A check against the run's own end can only see a residue that is still moving. It cannot see one that has stopped at the wrong value.

## Fix

`newdip/wake.py` holds each residue to the expected residue of the known input and its dithered code, G (Vin - (c_new - 15.5) LSB), within 1%. The wake-up deck writes the source's differential input beside each held residue, and the post script takes it from there.

The gain G is the slope of the residue against the coarse remainder Vin - (c_new - 15.5) LSB over the last three conversions of each remainder that occurs at least three times. The two dither signs set the remainders a whole LSB apart. The ideal gain of 8 would count the amplifier's static gain error, 3 to 4% with the drawn CDAC, as unsettled, and no other bench's figure can reach this one, since benches share no results. An offset does not move the slope, so a stage that comes to rest with an offset, a wrong code or a clipped output still fails the 1% check, and a gain more than 10% off 8 fails the record. A remainder that occurs less often, such as that of a first conversion decided before the bias has settled, is checked but not fitted.

The pytest cases in `tests/test_wake.py` hold a known answer, a steady 5 mV offset, a steady clipped output, a steady state at another input and a gain off by 2, which must fail, and garbled codes, a residue that is not a number and a truncated record, which must fail too.

## Result

At every corner the first conversion after the release, decided while the bias settles, is off its expected residue, the second is within 0.08% and every valid residue within 0.09%. The gain from the dither lies 0.3% from the amplifier fixture's gain at 50 ns at typ (8.332 against 8.301).

| Corner | Gain from the dither | wake_ns | valid_unsettled | Largest valid residue off expected (%) |
|---|---|---|---|---|
| typ | 8.332 | 307.9 | 0 | 0.082 |
| slow | 8.276 | 307.9 | 0 | 0.038 |
| cold | 8.294 | 307.9 | 0 | 0.083 |
| fast | 8.371 | 307.9 | 0 | 0.088 |

## Source of the figures

The wake-up figures come from `signoff sim signoff/newdip.toml wakeup --corner typ,slow,cold,fast --samples 0 -j 1` at commit 658f719, with the drawn switch and CDAC extracted and every other block and the kit cells on the logic's pins as schematic. The amplifier fixture's gain comes from `signoff sim signoff/newdip.toml model --corner typ --samples 0 -j 1`.
