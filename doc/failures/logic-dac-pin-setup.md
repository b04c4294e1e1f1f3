# DAC pins late at the slow corner

## What was seen

The routed logic misses setup at every DAC pin at slow, by 0.759 ns at worst, and at three of them at fast, by 0.027 ns at worst. The flow's repair cannot close it. At slow the worst path to six pins starts at the bit-5 flip-flop dpcsn.lsb_match and to the other four at the search registers trial[3] and trial[4], and the decision path from the clock pin through that flip-flop to dacp2 takes 2.057 ns at slow.

A first run, with the stock setup repair, also left code_new[4] and code_new[5] late at slow, by 0.50 and 0.41 ns. The repair after the clock tree had hung a chain of 16 buffers on the DPCSN's branch to those registers. Without the buffer moves the chain is gone, and the DAC pins' worst slack is 7 ps worse.

## Cause

The phase plan leaves the logic 0.5 ns from its clock to the DAC pin, since the DAC and the preamp need 2 ns of the half cycle to settle. At slow with the 5% derate the flip-flop's clock to Q alone takes 0.32 ns, and the output buffer that drives the pin's 13 to 31 fF takes another 0.13 to 0.16 ns. In the RTL of main the DPCSN's mux has merged with the carry conditions and the end-code flag, so four gates and a placement buffer lie between the flip-flop and the output buffer, 0.90 ns in all.

## Fix

The flow repairs setup without the buffer moves, which removed the late code_new registers. Three further changes closed the DAC pins.

1. The DAC select instantiates one kit mux for each pin, or an XOR or XNOR for bit 5, so synthesis can no longer merge the mux with the carry logic or invert its output for the p side. On that RTL alone the DAC pins still missed by 0.874 ns at slow, now on paths from the search registers through the muxes' A1 inputs.
2. Those paths carry the dithered data, which reaches a pin only when the bit-5 flip-flop selects it at F_8, a cycle after the last search bit settles. The SDC gives the paths through the A1 inputs a second cycle for setup. The flip-flop's own paths then missed by 0.469 ns.
3. The 2 ns settling budget was the plan's estimate and counted from the registers' clock. With the DAC bits 0.8 ns late against the strobe, the threshold bench at slow left 0.083 LSB of the step at the strobe, so the SDC gave the DAC and the preamp 1.7 ns and counted it from the strobe at comp_clk, which lags the registers' clock by its gate and buffer. The worst setup slack was then 0.103 ns at slow and 0.501 ns at fast.

That threshold figure was taken while comp_clk was high, so it held the latch's kick through the preamp and was no settling figure. The settling fixture, which holds the latch's clock low, now sets the budget. It gives 0.1 LSB on the preamp's output 1.72 ns after the DAC pin's edge at slow, so the SDC gives 1.75 ns, and comp counts from the strobe as well. The worst setup slack is 0.182 ns at slow and 0.516 ns at fast. At cold the drawn CDAC's small groups need 2.82 ns, more than the half cycle, and the kit has no Liberty file to time the logic there, so that stays open in `signoff/pending`. doc/flow.md gives every case.

## Source of the figures

The flow figures come from `make flow`, which runs the `flow` bench (`signoff sim signoff/newdip.toml flow` in CI), on the routed logic with its wiring extracted by OpenRCX. What was seen was recorded at commit bf5c584 from the RTL before its DAC select and the first run at the parent of that commit, before the setup move sequence. Steps 1 and 2 and the 1.7 ns budget were recorded at commit c18adf1, with the threshold figures from `make review-dac-late` at that commit and the drawn CDAC's at commit f4be2f7. The settling figures come from `signoff sim benches/review/review.toml settling --corner typ,slow,cold,fast --samples 0 -j 1` at commit aca6e35, and the last slacks from `make flow` at commit 8865305.
