# DAC pins late at the slow corner

## What was seen

The routed logic misses setup at every DAC pin, by 0.752 ns at slow and 0.019 ns at fast, and the flow's repair cannot close it. The worst paths start at the search registers and at the bit-5 flip-flop dpcsn.lsb_match. The decision path from the clock pin through that flip-flop to dacn3 takes 2.019 ns at slow. At slow the registers code_new[4] and code_new[5] also miss setup, by 0.50 and 0.41 ns, behind a chain of 16 buffers that the flow's repair after the clock tree put between the DPCSN and them.

## Cause

The phase plan leaves the logic 0.5 ns from its clock to the DAC pin, since the DAC and the preamp need 2 ns of the half cycle to settle. At slow with the 5% derate the flip-flop's clock to Q alone takes 0.32 ns, and the output buffer that drives the pin's 13 to 31 fF takes another 0.16 ns. In the RTL of main the DPCSN's mux has merged with the carry conditions and the end-code flag, so three or four gates and two placement buffers lie between the flip-flop and the output buffer, 0.85 ns in all. A search bit reaches the pins through the same gates.

## Fix

Not made yet. The RTL that leaves only the one mux after the bit-5 flip-flop takes the merged gates out of the path. With this run's delays, clock to Q, a mux of about 0.2 ns and the output buffer still come to about 0.7 ns at slow, against the 0.5 ns budget. Closing the row also needs the budget raised, with the DAC and the preamp shown to settle in less than 2 ns at slow, or the strobe moved later within the 0.61 ns of setup slack that comp has at slow before its falling-edge registers.

## Source of the figures

`signoff sim signoff/newdip.toml flow --out /work/runs/flow/sim_final`, on the routed logic with its wiring extracted by OpenRCX.
