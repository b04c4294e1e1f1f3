# A second cell on the DAC path after synthesis

## What was seen

The first synthesis of newdip_sar into sg13g2_stdcell put a second cell on nine of the ten DAC pins. Each of dacn1 to dacn5 was an inverter after the p side's cell, and dacp2 to dacp4 were XNOR cells whose inputs came from a mux and a code bit, not from the bit-5 flip-flop. Only dacp5 was one XNOR after lsb_match. `scripts/check_dac_path.py` on that netlist printed `dac_path_failures = 9`.

## Cause

The RTL gave one code to the DAC and took the p side as its complement, `dacp = ~dac_code`. Synthesis is free to build each pin pair from one mux and an inverter, and ABC also folded part of the mux into the code bits. Both put logic between the last decision and half of the drivers, which the delay budget of the last decision does not allow.

## Fix

`rtl/newdip_dac_select.sv` precomputes the complements of the search code and the dithered code before the last decision, and selects each side with its own mux. Under `SYNTHESIS` it instantiates the kit's sg13g2_mux2_1 for bits 1 to 4 on each side, sg13g2_xor2_1 for dacn5 and sg13g2_xnor2_1 for dacp5, so synthesis cannot merge a pin pair. Every DAC pin is now the bit-5 flip-flop, one mux or XOR, and the CDAC's driver, and `make synth` prints `dac_path_failures = 0`. The Icarus benches check that the p side is the complement of the n side at every step.

## Source of the figures

The figures were recorded at commit fce74c3. `make synth` runs Yosys 0.69 with the kit's typical Liberty file and `scripts/check_dac_path.py`, and prints `dac_path_failures = 0` at that commit. The count of 9 came from the same synthesis and check of the RTL before its DAC select, a version that no commit holds.
