# Logic silent under d_cosim

## What was seen

In the first ngspice run of the Verilator model, no output of the logic moved: sample, en and comp_clk stayed low for 300 ns while the clock and rst_n were driven.

## Cause

d_cosim maps the nodes of an instance's vector to the wrapper's bits from the top bit down. The first instance listed the inputs from bit 0 up, so the clock drove the comparator input and rst_n drove dither_en, and the logic never left reset.

## Fix

The d_cosim instance, now in spice/newdip_logic_cosim.spice, lists both vectors of the wrapper from the top bit down, in the order of the concatenation in rtl/newdip_cosim.sv. A run that brought every output to an analog node confirmed the order: sample rises at R_0, en at F_3, comp_clk at R_4 and amp at R_9.

## Source of the figures

The figures come from ngspice runs of the d_cosim model on the design before the project's first commit, bbfab37, which recorded this note with the fix in place, and the note was last changed at commit 1178a42. `signoff sim signoff/newdip.toml stage --corner typ --samples 0 -j 1` runs the same model, and its logic outputs follow the phase plan.
