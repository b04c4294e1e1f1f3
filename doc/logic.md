# Logic

The logic is `newdip_sar` in `rtl/`, with the DPCSN, the dither generator, the DAC select and the clock gate. It runs in the benches in two forms: as a Verilator model under ngspice's d_cosim in the long benches, and as its synthesised kit cells at transistor level in the power and power-down benches.

## Synthesis and the DAC path

`make synth` synthesises the logic with Yosys into the kit's sg13g2_stdcell cells against the typical Liberty file (`scripts/synth.tcl`), writes `build/synth/newdip_sar.v`, checks the DAC path, and writes the gate-level subcircuit `newdip_logic` to `build/synth/newdip_logic_gates.spice` (`scripts/make_gate_spice.py`). That file copies the cells it uses from the kit's SPICE netlist and supplies every cell from vddd and vss. At commit 4700808, `make synth` gives 239 cells, 50 of them sg13g2_dfrbpq_1 flip-flops.

Every DAC pin is driven from the bit-5 flip-flop `dpcsn.lsb_match` through one cell and then the CDAC's driver. The cell is a mux for bits 1 to 4, and an XOR on the n side or an XNOR on the p side for bit 5. The p side's muxes select complements that are formed before the last decision. Under `SYNTHESIS`, `rtl/newdip_dac_select.sv` instantiates these ten kit cells, as the clock gate instantiates its own, because synthesis would otherwise build a pin pair from one mux and an inverter. `scripts/check_dac_path.py` prints the cells from the falling-edge clock's inverter through the flip-flop to each pin, and `make synth` fails if any pin has another cell on that path.

## Benches of the logic

| Command | What it checks |
|---|---|
| `make logic-bench` | The DPCSN bench over all 32 codes and both signs with the end flips, and the sequencer bench over 124 conversions with a behavioural comparator, power-down bursts released at ten offsets in a clock period, and a reference dither generator of its own that every conversion's dither and dithered code must match. Every comparison fails on an unknown value. |
| `make gate-bench` | The synthesised netlist beside the RTL in Icarus for 4,000 clock cycles, with a random decision and random changes of pd, dither_en and rst_n, comparing every output in the middle of each half cycle. The kit's Verilog models run without their timing checks, which Icarus cannot read, and without delay. |
| `bash tests/cases/logic_mutants.sh` | The logic benches on copies of the RTL with an unknown end code, an unknown bit-5 register, a dither sign tied to 1, and a generator restarted by power-down or by each release. Each copy must fail. |

At commit 4700808, `make gate-bench` made 8,000 comparisons with no difference. A copy of the netlist with its first NAND turned into a NOR gave 3,809 differences (`sed '0,/sg13g2_nand2_1 /s//sg13g2_nor2_1 /' build/synth/newdip_sar.v > build/mutants/gates/newdip_sar.v` and `make gate-bench SYNTH=build/mutants/gates/newdip_sar.v`, recorded at commit 8865305).

## The logic in the benches

The devices of `newdip_stage` are written once, in `spice/newdip_stage_core.inc`, which instantiates `newdip_logic`. Two top-level files wrap them and differ in the logic they include.

| Top level | newdip_logic | Benches |
|---|---|---|
| `spice/newdip_stage.spice` | The d_cosim model (`spice/newdip_logic_cosim.spice`) | stage, thresholds, wakeup, the first run and the review benches |
| `spice/newdip_stage_gates.spice` | The synthesised kit cells on vddd | power, powerdown and the review bench of `make review-dr3` |

The d_cosim model drives no analog pin directly. Behind each of its bridges sits the kit cell that synthesis places on that pin, at transistor level on vddd: a mux on DAC bits 1 to 4, an XOR or XNOR on bit 5, an AND on amp, a NOR on comp_clk and an inverter on amp_rst and hold. sample, en and term come from flip-flops, which cannot pass a bridge's signal, so the two output inverters of the kit flip-flop stand in. compp drives the five cell inputs that it drives in the synthesised logic. In these benches vddd carries the current of these cells alone.

The model acts on edges only, so the benches start rst_n high and pulse it low from 0.5 to 2 ns, which resets the model and the kit cells alike. The Python model's dither signs (`newdip.model.lfsr_signs`) follow the RTL from that reset, and `tests/test_lfsr_signs.py` compares 300 of them with an Icarus run of the RTL.

The routed logic and its timing are described in `doc/flow.md`.
