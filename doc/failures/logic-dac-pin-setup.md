# DAC pins late at the slow corner

## What was seen

The routed logic misses setup at every DAC pin at slow, by 0.759 ns at worst, and at three of them at fast, by 0.027 ns at worst. The flow's repair cannot close it. At slow the worst path to six pins starts at the bit-5 flip-flop dpcsn.lsb_match and to the other four at the search registers trial[3] and trial[4], and the decision path from the clock pin through that flip-flop to dacp2 takes 2.057 ns at slow.

A first run, with the stock setup repair, also left code_new[4] and code_new[5] late at slow, by 0.50 and 0.41 ns. The repair after the clock tree had hung a chain of 16 buffers on the DPCSN's branch to those registers. Without the buffer moves the chain is gone, and the DAC pins' worst slack is 7 ps worse.

## Cause

The phase plan leaves the logic 0.5 ns from its clock to the DAC pin, since the DAC and the preamp need 2 ns of the half cycle to settle. At slow with the 5% derate the flip-flop's clock to Q alone takes 0.32 ns, and the output buffer that drives the pin's 13 to 31 fF takes another 0.13 to 0.16 ns. In the RTL of main the DPCSN's mux has merged with the carry conditions and the end-code flag, so four gates and a placement buffer lie between the flip-flop and the output buffer, 0.90 ns in all.

## Fix

The flow repairs setup without the buffer moves, which removed the late code_new registers. The DAC pins are not fixed yet. The RTL that leaves only the one mux after the bit-5 flip-flop takes the merged gates out of the path. With this run's delays, clock to Q, a mux of about 0.2 ns and the output buffer still come to about 0.7 ns at slow, against the 0.5 ns budget. Closing the row also needs the budget raised, with the DAC and the preamp shown to settle in less than 2 ns at slow, or the strobe moved later within the 0.612 ns of setup slack that comp has at slow before its falling-edge registers.

## Source of the figures

`signoff sim signoff/newdip.toml flow --out /work/runs/flow/sim_final5`, and for the first run `signoff sim signoff/newdip.toml flow --out /work/runs/flow/sim_final` on the commit before the setup move sequence, both on the routed logic with its wiring extracted by OpenRCX.
