# Newdip

Newdip is the first stage of a 10-bit, 10 MS/s pipelined SAR ADC on IHP SG13G2, a hard macro that digitises a processor's core supply for droop telemetry. It samples a 1.0 Vppd differential input on the bottom plates of a binary cap_cmim CDAC through a split bootstrapped switch, resolves 5 bits with a preamplified StrongARM comparator under synchronous SAR logic, injects a 1-LSB dither after the last decision through a Delay-reduced Post-dither Code Selection Network (DPCSN), and amplifies the remaining charge by 8 for a back-end. A constant-gm generator biases the preamp and the residue amplifier. Between telemetry bursts the stage powers down and stops its logic clock.

```
 vinp/vinn --[newdip_bootstrap: 6 segments a side, top switches]--+-- bottom plates --[newdip_cdac 32 Cu a side]-- topp/topn
                                                                                                                  |
 clk, rst_n, pd, dither_en --> [newdip_sar + DPCSN] --> sample, en, dacp/dacn, term, amp, amp_rst, hold          |
                                        ^                                                                         |
                         compp <--------+--- [newdip_strongarm] <-- [newdip_preamp] <-----------------------------+
                                                                                                                  |
                       resp/resn (gain 8) <-- [newdip_resamp, Cf = 4 Cu, SC CMFB] <-------------------------------+
 [newdip_bias: constant gm, start-up, pd] --> vbn, vbp
```

## First run

`make stage` converts ten levels at the typical corner: both ends of the input range and both sides of the transitions into codes 8, 16 and 24. It first builds the netlists, the logic's d_cosim model and gate-level netlist and the layout of the switch and the CDAC, then prints each conversion as ngspice simulates it, then the codes and held residues of every level, and plots the residues against the ideal transfer in `build/first_run/first_run_transfer.png`. In a fresh clone of commit 2ef17d8 with an empty HOME it took 8.5 minutes, 474 s of them in ngspice, on the machine of the Results while a CI run shared it. You need the tools of the Use section below.

The datasheet, `doc/datasheet.md`, gives the pins, the phases of a conversion, power-down and wake-up, and the electrical characteristics.

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 2ef17d8, with ../shared beside it and an empty HOME, on an 8-core Intel Xeon at 2.0 GHz under KVM. Both `signoff run signoff/bootstrap.toml` and `signoff run signoff/newdip.toml` ended SIGNOFF PASS, and the run exited with 0. The Source column says what each row simulates. "Extracted" rows simulate the drawn bootstrapped switch and CDAC with their extracted capacitance and every other block from its schematic. The power rows run the logic as its synthesised kit cells and the other transistor benches as its d_cosim model behind the kit cells of its pins. The worst corner is named where the row runs at several.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Held-output SFDR, 4.9 MHz full scale | 64 dB or more | 96.16 dB | cold | extracted |
| Held-output SFDR, 5 mismatch samples | 64 dB or more | 99.91 dB | typ only | extracted |
| Switch device voltage above vdd | 0.1 V or less | 0.084 V | fast | extracted |
| Residue range over 64 levels, both dither signs | 0.5 V or less | 0.328 V | fast | extracted |
| Residue range next to the thresholds and at both ends | 0.5 V or less | 0.391 V | fast | extracted |
| Residue range next to the thresholds, 10 mismatch samples | 0.5 V or less | 0.431 V | typ only | extracted |
| Reconstruction error over 64 levels | 1 LSB (10-bit) or less | 0.174 LSB | fast | extracted |
| Comparator offset sigma at the preamp input, 30 mismatch samples (1) | 4 mV or less | 1.55 mV | typ only | schematic |
| Preamp gain | 5 or more | 7.09 | cold | schematic |
| Preamp output time constant | 0.15 ns or less | 0.127 ns | slow | schematic |
| Amplifier phase margin, differential and common mode, back-end 100 fF a side | 60 and 45 degrees or more | 66.3 and 61.8 degrees | fast | schematic |
| Bias start-up after power-down | 300 ns or less | 253 ns | slow | schematic |
| Power at 10 MS/s (2) | 4 mW or less | 1.43 mW | typ only | extracted, logic as kit cells |
| Power-down current (2) | 10 uA or less | 6.07 uA | fast, 100 C | extracted, logic as kit cells |
| Wake time to a valid residue within 1% of its expected value | 1000 ns or less | 308 ns | every corner | extracted |
| SNDR near Nyquist after calibration | 56 dB or more | 59.03 dB | slow | model |
| Model against transistors, rms over 64 levels | 3 mV or less | 0.84 mV | fast | model and extracted |
| Setup and hold slack of the routed logic | 0 ns or more | 0.182 and 0.126 ns | slow and fast | routed logic |
| Violations after detailed routing | 0 | 0 | | routed logic |
| Logic benches: DPCSN, reset, sequence, power-down, dither sign and valid | 0 failures | 0 | | RTL in Icarus |
| SNDR, stretch | 59 dB or more | 59.03 dB | slow | model |
| Residue gain error before calibration, stretch | 3% or less | 4.36%, missed | fast | extracted |
| Last decision to the DAC pin, stretch | 1 ns or less | 1.471 ns, missed | slow Liberty | routed logic |

1. The offset at the stage input is the offset at the preamp divided by the top plates' small-signal attenuation, so the offset sigma at the stage input is 2.36 mV at typ (DR14 of `doc/design_review.rst`, schematic preamp with the switch and CDAC extracted). `doc/design_review.rst` gives the residue's 3-sigma budget under mismatch.
2. The power and power-down benches also count the benches' back-end sampler, which is not a part of the stage. `doc/benches.md` gives each supply's share.

Two stretch rows are missed. The drawn CDAC's units carry about 0.6 fF each of coupling outside the MIM, 4% more than the amplifier's schematic feedback capacitors see, so the residue gain is high before calibration (doc/cdac_layout.md), and the calibration takes it out. The decision path counts from the clock pin, and the clock tree alone takes 0.54 ns of it at slow (doc/flow.md).

The crossed corners, which pair each process corner with the other ends of the supply and temperature ranges, are run outside CI by `make crossings`. `doc/crossings.md` gives their figures on the schematic switch and CDAC and the logic before its DAC select, where every row held at all seven. They have not been run again on the drawn CDAC, the cascoded preamp or the kit cells behind the logic's bridges.

The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum and the figures of each bench at each corner, written from this run by `make datasheet`. `doc/design_review.rst` gives the findings of each review with the run that covers it, and `signoff/pending` lists every row that is not met, with its reason. `doc/ci_cost.md` gives what the run cost.

![Reconstruction error against the input](doc/plots/stage_error_typ.png)

The plot shows the reconstruction error of the 64 levels at the typical corner, with the residue gain and offset fitted. `benches/stage_bench.py` drew it in the typical-corner stage run of the CI run above.

## Sign-off

The project needs `signoff`, the installed sign-off command, which judges every bench and check against the locked limits in `signoff/*.limits.toml`. The limits of the comparator, the residue amplifier and the bias generator wait for their drawn configurations, which `signoff/pending` lists. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog, Yosys 0.69 with its built-in read_slang, Magic, and Python 3 with numpy, scipy, matplotlib, pytest and the klayout module. The logic flow also needs the OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and OpenSTA.

| Command | What it does |
|---|---|
| `make stage` | The first run: converts ten levels at the typical corner, printing each conversion as it is simulated, then the codes and held residues, and plots the residues in `build/first_run/` |
| `make stage-levels` | Runs the 64-level stage bench of the CI rows at the typical corner |
| `make layout` | Draws the bootstrapped switch and the CDAC in Magic and writes their GDS to `build/layout/` |
| `make check` | The test command. Builds the netlists, the d_cosim model, the gate-level logic, the stage levels and the layout, and runs the pytest cases, the logic benches, the gate-level bench and the schematic check |
| `make synth` | Synthesises the logic into kit cells, checks its DAC path and writes its SPICE subcircuit |
| `make gate-bench` | Runs the synthesised logic beside the RTL in Icarus and compares every output |
| `make schematic-check` | Compares each cell's netlist with its reference in `tests/cases/netlists/`: port order, device names, models and sizes, and topology through netgen |
| `make bench BENCH=loop CORNER=slow` | Runs one bench at one corner |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | Runs the seven crossed corners of `benches/crossings.toml` one at a time, outside CI, and writes `doc/crossings.md` |
| `make review-dr2` | Runs the forced-code fixture with and without the comparator at the four corners and compares the residues |
| `make review-dr3` | Runs the powerdown bench at fast and 100 C with the clock gate's enable tied high |
| `make review-dr4` | Moves the back-end's edge by 0.3 ns either way at slow and fast and compares the held residues |
| `make review-dr9` | Converts levels 2 mV either side of each of the 31 comparator thresholds at slow and prints every decision with its residue |
| `make review-dr12` | Runs the wakeup bench with pd released on a rising clock edge at the four corners |
| `make flow` | Runs the logic through the kit's OpenROAD flow to detailed routing and times it at slow and fast, as the `flow` bench does |
| `make flow-reference` | Synthesises the DPCSN and a conventional post-dither adder and prints their decision-to-DAC delays at slow |
| `make flow-loads` | Measures the gate loads of the logic's analog pins for the flow's constraints |
| `make model` | Runs the model bench at the typical corner and prints its fixtures' parameters and the SNDR |
| `make residue-record` | Runs the stage bench at the typical corner and writes the residue record of the model tests to `tests/cases/` |
| `make review-dr27` | Converts the 64 levels in an order shuffled from seed 27 at the four corners, outside CI, and prints whether each corner ended with the right codes |
| `signoff sim benches/review/review.toml BENCH --corner typ,slow,cold,fast -j 3` | Runs a review bench at the four corners: `settling` steps the DAC through the search with the latch's clock held low, `preamp_input` measures the preamp's input capacitance and its Miller share, `top_plate` the top plates' attenuation, and `amp_offset` the amplifier's offset with `--samples 30` |
| `make review-dac-late` | Converts the threshold levels at slow and cold with the DAC bits 0.8 ns late, as the routed logic drives them |
| `make datasheet RUN="..."` | Writes the datasheet's tables from the whole signoff run in `build/signoff`, naming it as RUN |
| `make doc/plots/conversion_timing.png` | Draws the timing diagram of one conversion from the RTL in Icarus |

CI (`.ci/run`) runs `make check`, then `signoff run` on every configuration, and prints `signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | Pins, the phases of a conversion, output coding, power-down and wake-up, electrical characteristics, supply current, calibration and logic timing |
| `doc/design_review.rst` | The findings of each review of the plan and of each landing, with the fix and the run that covers it |
| `doc/logic.md` | The logic, its synthesis, its benches and its two forms in the benches |
| `doc/flow.md` | The routed logic and its timing |
| `doc/model.md` | The stage model, its fixtures, tests and planted fault |
| `doc/benches.md` | The power, power-down and mismatch benches |
| `doc/layout.md`, `doc/cdac_layout.md` | The drawn switch and CDAC |
| `doc/crossings.md` | The crossed corners |
| `doc/ci_cost.md` | What CI costs, the attempts to cut it and the simulator settings |
| `doc/failures/` | A note on each design failure, with its cause and fix |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | The six leaf cells as wired xschem schematics, with the reason for each size beside the device, and a symbol for each whose pin order is the `.subckt` port order |
| `layout/` | The Magic Tcl scripts that draw the bootstrapped switch and the CDAC, with the drawing procedures they share in `layout/draw.tcl`, described in `doc/layout.md` and `doc/cdac_layout.md` |
| `spice/` | The hand-written top level `newdip_stage`, its body and the d_cosim wrapper of the logic |
| `rtl/` | The logic in SystemVerilog and the d_cosim wrapper |
| `flow/` | The OpenROAD flow of the logic, its constraints and its command bench, described in `doc/flow.md` |
| `scripts/` | Build and report scripts, among them the synthesis script, the DAC path check and the gate-level SPICE writer |
| `tb/` | Self-checking Icarus benches of the logic |
| `benches/` | ngspice benches and their post scripts |
| `newdip/` | Measurement code in Python |
| `tests/` | pytest cases, bench inputs and reference netlists in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | The documents of the table above, their plots in `doc/plots/` and the design failure notes in `doc/failures/` |
