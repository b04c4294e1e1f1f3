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

`make stage` converts ten levels at the typical corner in about 2 minutes: both ends of the input range and both sides of the transitions into codes 8, 16 and 24. It prints each conversion as ngspice simulates it, then the codes and held residues of every level, and plots the residues against the ideal transfer in `build/first_run/first_run_transfer.png`. You need the tools of the Use section below.

The datasheet, `doc/datasheet.md`, gives the pins, the phases of a conversion, power-down and wake-up, and the electrical characteristics.

## Logic

The logic is `newdip_sar` in `rtl/`, with the DPCSN, the dither generator, the DAC select and the clock gate. `make synth` synthesises it with Yosys into the kit's sg13g2_stdcell cells against the typical Liberty file (`scripts/synth.tcl`), writes `build/synth/newdip_sar.v` and prints its cell count, checks the DAC path, and writes the gate-level subcircuit `newdip_logic` to `build/synth/newdip_logic_gates.spice` (`scripts/make_gate_spice.py`). That file copies the cells it uses from the kit's SPICE netlist and supplies every cell from vddd and vss. The logic comes to 239 cells, 50 of them sg13g2_dfrbpq_1 flip-flops.

Every DAC pin is driven from the bit-5 flip-flop `dpcsn.lsb_match` through one cell and then the CDAC's driver. The cell is a mux for bits 1 to 4, and an XOR on the n side or an XNOR on the p side for bit 5. The p side's muxes select complements that are formed before the last decision. Under `SYNTHESIS`, `rtl/newdip_dac_select.sv` instantiates these ten kit cells, as the clock gate instantiates its own, because synthesis would otherwise build a pin pair from one mux and an inverter. `scripts/check_dac_path.py` prints the cells from the falling-edge clock's inverter through the flip-flop to each pin, and `make synth` fails if any pin has another cell on that path. The bit-5 flip-flop drives 12 inputs.

`make gate-bench` runs the synthesised netlist beside the RTL in Icarus for 4,000 clock cycles, with a random decision and random changes of pd, dither_en and rst_n, and compares every output in the middle of each half cycle. The kit's Verilog models run without their timing checks, which Icarus cannot read, and without delay. The last run made 8,000 comparisons and found no difference, and a copy of the netlist with one NAND turned into a NOR gave 3,809.

The devices of `newdip_stage` are written once, in `spice/newdip_stage_core.inc`, which instantiates `newdip_logic`. Two top-level files wrap them and differ in the logic they include.

| Top level | newdip_logic | Benches |
|---|---|---|
| `spice/newdip_stage.spice` | The d_cosim model with its bridges (`spice/newdip_logic_cosim.spice`), which draws no current | stage, thresholds, wakeup, and the review benches backend_edge and threshold_sweep |
| `spice/newdip_stage_gates.spice` | The synthesised kit cells on vddd | power, powerdown, and the review bench of `make review-dr3` |

## Results

Every figure below comes from one clean-clone `.ci/run` of commit 7450b6d, with ../shared beside it and an empty HOME. Both `signoff run signoff/bootstrap.toml` and `signoff run signoff/newdip.toml` ended SIGNOFF PASS, and the run exited with 0. The benches simulate the drawn bootstrapped switch and the drawn CDAC with their extracted capacitance and every other block as schematic. The power and power-down benches run the logic as its synthesised kit cells, and every other bench runs it as its d_cosim model. The SNDR rows come from the stage model, the logic rows from Icarus and the timing rows from the routed logic in OpenSTA. The worst corner is named where the row runs at several.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Held-output SFDR, 4.9 MHz full scale | 64 dB or more | 96.32 dB | cold |
| Residue range over 64 levels, both dither signs | 0.5 V or less | 0.327 V | fast |
| Held-output SFDR, 5 mismatch samples | 64 dB or more | 100.42 dB | typ only |
| Residue range next to the thresholds and at both ends | 0.5 V or less | 0.391 V | fast |
| Residue range next to the thresholds, 10 mismatch samples | 0.5 V or less | 0.4994 V | typ only |
| Comparator offset sigma at the preamp input, 30 mismatch samples (1) | 4 mV or less | 1.84 mV | typ only |
| Power at 10 MS/s, logic as kit cells (2) | 4 mW or less | 1.43 mW | typ only |
| Power-down current, logic as kit cells (2) | 10 uA or less | 6.11 uA | fast, 100 C |
| Wake time to a settled, valid residue | 1000 ns or less | 308 ns | every corner |
| SNDR near Nyquist after calibration, model | 56 dB or more | 59.08 dB | slow |
| Model against transistors, rms over 64 levels | 3 mV or less | 0.85 mV | fast |
| Reconstruction error over 64 levels | 1 LSB (10-bit) or less | 0.169 LSB | fast |
| Setup and hold slack of the routed logic | 0 ns or more | 0.103 and 0.127 ns | slow and fast |
| Violations after detailed routing | 0 | 0 | |
| SNDR, stretch | 59 dB or more | 59.08 dB | slow |
| Residue gain error before calibration, stretch | 3% or less | 4.31%, missed | fast |
| Last decision to the DAC pin, stretch | 1 ns or less | 1.574 ns, missed | slow Liberty |

1. The offset at the stage input is the offset at the preamp divided by the top plates' attenuation, 0.574 at typ, so the offset sigma at the stage input is 3.21 mV.
2. The power and power-down benches also count the benches' back-end sampler, which is not a part of the stage.

The datasheet, `doc/datasheet.md`, gives every row of the specification and the project with its minimum, typical and maximum, and the figures of each bench at each corner, written from this run by `make datasheet`.

The residue range of the ten mismatch samples next to the thresholds is met by 0.6 mV, the least margin of any row. It was 0.452 V with the schematic CDAC, and the drawn CDAC's higher residue gain and its group weights, up to 0.10 LSB off (doc/cdac_layout.md), take up the rest.

Two stretch rows are missed. The drawn CDAC's units carry about 0.6 fF each of coupling outside the MIM, 4% more than the amplifier's schematic feedback capacitors see, so the residue gain is 8.25 to 8.33 and the gain error before calibration is 3.2 to 4.3% (doc/cdac_layout.md). The calibration takes it out. The decision path counts from the clock pin, and the clock tree alone takes 0.53 ns of it at slow (doc/flow.md).

The crossed corners, which pair each process corner with the other ends of the supply and temperature ranges, are run outside CI by `make crossings`. `doc/crossings.md` gives their figures on the schematic switch and CDAC and the logic before its DAC select, where every row held at all seven. They have not been run again on the drawn CDAC.

![Reconstruction error against the input](doc/plots/stage_error_typ.png)

The plot shows the reconstruction error of the 64 levels at the typical corner, with the residue gain and offset fitted. `benches/stage_bench.py` drew it in the typical-corner stage run of the CI run above.

Rows that are not met are listed in `signoff/pending` with their reasons.

## Model

`newdip/model.py` converts sample by sample with parameters that the `model` bench takes at each corner from five fixtures: the amplifier's step on the drawn switch and CDAC, the switch's held harmonics, `.noise` of the sampling network and of the amplifier, and the comparator's offset. It calibrates the residue gain over 2^17 conversions with codes 1 to 30 only and gives the SNDR of 4096 samples at 4.90 MHz. The `stage` bench runs the 64-level deck and the amplifier fixture and compares the model's residues with the transistors'. doc/model.md describes the model, its fixtures, its tests and its planted fault.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| SNDR after calibration (dB) | 59.52 | 59.08 | 59.83 | 59.45 |
| Model against transistors, rms (mV) | 0.757 | 0.701 | 0.700 | 0.851 |

The amplifier's input-referred noise, 207 to 239 uV rms as estimated from `.noise`, is above the plan's 150 uV and sets the SNDR.

## Power with the logic

The power and powerdown benches run the logic as its 239 kit cells on vddd, so both figures include it. Each bench simulates the drawn switch and CDAC with their extracted capacitance, and every other block and the kit cells as schematic.

The power bench starts from zero and averages every supply over conversions 3 and 4, once the bias and the amplifier's common mode have settled. It prints each supply's current in both conversions and the change, and gives `power_mw` only if the two conversions' power differs by less than 1%. In the CI run of the Results the figures were these.

| Supply | Conversion 3 (uA) | Conversion 4 (uA) | Change (uA) |
|---|---|---|---|
| vdd | 847.23 | 849.49 | 2.27 |
| vddd | 340.05 | 337.12 | -2.93 |
| vrefp | 7.41 | 7.12 | -0.29 |
| vrefn | -6.43 | -6.15 | 0.28 |
| vcm | 5.16 | 4.98 | -0.18 |

That is 1.4322 mW in conversion 3 and 1.4311 mW in conversion 4, 0.07% apart, and 1.43 mW on average, of which the analog supply takes 1.02 mW and the logic 0.41 mW.

The powerdown bench holds pd high with the clock running and starts the references' bench decoupling charged. It averages every supply from 150 to 250 ns, and gives `idd_ua` only if the averages of the five 20-ns slices of that window lie within 5% of each other. At fast and 100 C the current is 6.11 uA, of which the logic draws 5.58 uA, the analog supply 0.40 uA and the references 0.12 uA, and the slices lie within 0.68%.

`make review-dr3` runs the same bench with the clock gate's enable tied to vddd, so that the clock reaches all 50 flip-flops while they are held in reset. The logic then draws 547.1 uA and the stage 547.6 uA at fast and 100 C, so the clock gate saves 541.5 uA. That run was made on the schematic CDAC and took 5.5 CPU-minutes.

## Mismatch

In a mismatch sample every instance of a kit MOS device, cap_cmim and poly resistor draws its own mismatch. Copies made with `m` share one draw. The kit scales a MOS device's draw as one device of m times the area, but a cap_cmim's draw by the unit's own area, so m copies of a capacitor keep a single unit's sigma. The matched pairs of the preamp, the latch, the amplifier and the bias, each of the CDAC's 64 unit capacitors and each of the eight unit capacitors that make up the amplifier's two feedback capacitors Cf are therefore separate instances. One copy made with `m` remains, the preamp's tail source (m = 39), which needs no matching. The kit's cparasitic wire loads and the extracted wiring of the drawn switch and CDAC carry no mismatch. The extracted CDAC keeps each unit capacitor as its own instance.

## CI cost

`.ci/run` prints the time of every simulation from the run folders (`scripts/ci_cost.py`) and the shell's own account of its commands' CPU time. A run's time from its deck, or a command bench's command line, to its log is its CPU time as long as no more runs than cores go at once, since each ngspice run has one thread. The flow bench runs OpenROAD on two threads. The budget is 180 CPU-minutes and 30 minutes of wall time on 8 cores, and the CI run of the Results misses both: it took 30.4 minutes and 197.2 CPU-minutes, as the shell counted, and 197.0 CPU-minutes in 98 runs by `scripts/ci_cost.py`. `signoff/pending` lists it.

| Configuration | Bench | Runs | CPU s | Longest run s |
|---|---|---|---|---|
| newdip | sampler | 9 | 2552 | 294 |
| newdip | stage | 4 | 2270 | 585 |
| bootstrap | sampler | 4 | 1181 | 303 |
| newdip | thresholds | 14 | 1095 | 81 |
| newdip | model | 8 | 906 | 130 |
| newdip | comparator | 34 | 866 | 27 |
| newdip | power | 1 | 834 | 834 |
| newdip | wakeup | 4 | 777 | 202 |
| newdip | overstress | 4 | 477 | 126 |
| newdip | loop | 8 | 441 | 70 |
| newdip | powerdown | 1 | 291 | 291 |
| newdip | flow | 1 | 92 | 92 |
| newdip | startup | 4 | 37 | 10 |

The clean-clone run before the model, the gate-level power benches and the drawn CDAC took 147.2 CPU-minutes. The power bench, whose logic adds 2,782 transistors, now takes 14 CPU-minutes where it took 1, the model bench and its planted fault's rerun at the four corners take 15, the stage bench's amplifier fixture takes 2.3 more, and the extracted CDAC adds some 10% to every bench that holds it.

Four attempts to bring the run within the budget are recorded here.

| Attempt | Effect |
|---|---|
| The model bench's sampler fixture takes 17 held samples in place of 25 | 47.5 s in place of 66.3 s a run at slow, with the SNDR within 0.02 dB (doc/model.md) |
| The power bench runs at reltol 3e-3 | 856 s in place of 978 s at typ, with the power within 0.15% (below) |
| The overstress bench at a 20 ps step in place of 10 ps | The same 0.0841 V at fast in 53 s in place of about 104 s, but at cold the run stopped with a time step too small, so the bench keeps 10 ps |
| The two configurations run side by side, the switch's with four jobs | A clean-clone run at commit 6e9e1c3 took 40.5 minutes and 281.6 CPU-minutes, as twelve runs shared the eight cores, so `.ci/run` runs them one after the other again |

A clean-clone run of commit f040830, before the first two attempts and with another simulation on the machine, took 34 minutes and 186.5 CPU-minutes. Every figure of the Results comes from the run of commit 7450b6d.

### Simulator settings

The signoff simulations run at `reltol=1e-3` with Gear integration. Six benches set their own step or tolerance in their decks, and the model bench's sampler fixture uses the sampler bench's.

| Bench | Setting | Reason |
|---|---|---|
| comparator | reltol 1e-4, trap integration | Its ramps step by 0.1 mV. The design failure note on the preamp bias time step gives the reason for trap. |
| sampler | reltol 1e-4, maximum step 250 ps | The harmonics lie some 90 dB below the held sample, so the held values need about 15 uV of accuracy. |
| power | reltol 3e-3 | The logic's 2,782 transistors make this the longest single run of CI. At reltol 3e-3, `signoff sim signoff/newdip.toml power --corner typ --samples 0 -j 1` on the drawn switch and CDAC gave 1.4317 mW in 856 s. At 1e-3 the first clean-clone run on the drawn CDAC gave 1.4295 mW, and the same bench took 978 s on the schematic CDAC. |
| stage, thresholds, wakeup | maximum step 1 ns, trtol 7 | ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, as the d_cosim logic is. On a twelve-conversion copy of the CI run's stage deck at typ, run with `ngspice -b` on the extracted switch before the top boost capacitor grew, trtol 7 alone took the time points from 25,582 to 19,695, and with the 1 ns step to 11,561. |

Before the three stage benches moved to the present setting, each was run at both settings on the drawn switch, with `signoff sim signoff/newdip.toml BENCH --corner CORNER --samples 0 -j 1`. At typ, slow and fast the earlier setting's figures are those of the clean-clone CI run before the top boost capacitor grew, and the present setting ran on the same circuits. At cold both runs have the 1 pF top boost capacitor. All figures are extracted.

| Stage bench | Setting | error_lsb | residue_max_v | gain_error_pct | hold_step_mv | Run time (s) |
|---|---|---|---|---|---|---|
| typ | 100 ps, trtol 1 | 0.0204 | 0.3123 | 0.089 | 0.006 | 1111 |
| typ | 1 ns, trtol 7 | 0.0199 | 0.3124 | 0.088 | 0.006 | 510 |
| slow | 100 ps, trtol 1 | 0.0231 | 0.3114 | 0.393 | 0.012 | 1078 |
| slow | 1 ns, trtol 7 | 0.0197 | 0.3114 | 0.386 | 0.013 | 506 |
| fast | 100 ps, trtol 1 | 0.0160 | 0.3124 | 0.073 | 0.005 | 1090 |
| fast | 1 ns, trtol 7 | 0.0166 | 0.3124 | 0.072 | 0.006 | 505 |
| cold | 100 ps, trtol 1 | 0.0115 | 0.3121 | 0.168 | 0.021 | 946 |
| cold | 1 ns, trtol 7 | 0.0116 | 0.3121 | 0.167 | 0.023 | 461 |

At every corner the codes of all 68 conversions are the same under both settings, and after the four start-up conversions no held residue moves by more than 0.084 mV. The threshold bench gave a residue_max_v of 0.3752 V at fast under both settings and 0.3740 and 0.3747 V at cold, in 181 and 76 s at fast and 137 and 75 s at cold. Its levels 0.05 mV from a threshold are decided by what is left of the comparator's offset and by the simulator's error, so two or three of those decisions change with the setting. Either decision is correct there, which is what the redundancy is for. The wake-up bench gave 307.8 and 307.9 ns and no unsettled valid residue at cold under both, in 293 and 153 s.

The sampler's step was chosen on the extracted switch at cold, which reads the SFDR lowest. Before the top boost capacitor grew, the figures at 100 ps come from the earlier clean-clone CI run, reltol 1e-3 from `signoff/newdip.toml` and 1e-4 from `signoff/bootstrap.toml`, and the others from `signoff sim signoff/newdip.toml` of copies of the bench at each setting. With the 1 pF capacitor each figure comes from `signoff sim ... sampler --corner cold --samples 0 -j 1`, of `signoff/newdip.toml` and of `signoff/bootstrap.toml` with the bench before its change, and of the present bench. The run times come from those runs' folders.

| Sampler at cold | Before the top boost capacitor grew | With the 1 pF top boost capacitor |
|---|---|---|
| reltol 1e-4, 50 ps | 88.08 dB | not run |
| reltol 1e-4, 100 ps | 88.08 dB | 97.11 dB, 400 s |
| reltol 1e-4, 250 ps | 89.88 dB | 95.32 dB, 241 s |
| reltol 1e-3, 100 ps | 88.36 dB | 97.31 dB, 325 s |
| reltol 1e-3, 250 ps | 84.25 dB | not run |
| reltol 1e-3, 1 ns | 77.73 dB | not run |
| reltol 1e-4, 1 ns | 76.72 dB | not run |

A step of 1 ns loses 11 dB whatever the tolerance, while 100 ps and 50 ps agree. At 250 ps and reltol 1e-4 the figure stays within 2 dB of the converged one, and the bench now runs there in both configurations.

The benches' back-end sampler simulates its copy of the switch from the schematic, as `bench_bootstrap`, which the Makefile writes from the schematic netlist of `newdip_bootstrap`. The stage's own switch stays extracted, so the stage, threshold, wake-up, power and power-down benches carry one extracted switch and not two. That change took the stage bench at fast from 1895 to 1410 CPU-seconds with the same codes and held residues within 0.014 mV.

## Sign-off

The project needs `signoff`, the installed sign-off command, which judges every bench and check against the locked limits in `signoff/newdip.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog, Yosys 0.69 with its built-in read_slang, Magic, and Python 3 with numpy, scipy, matplotlib, pytest and the klayout module. The logic flow also needs the OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and OpenSTA.

| Command | What it does |
|---|---|
| `make stage` | Converts ten levels at the typical corner in about 2 minutes, printing each conversion as it is simulated, then the codes and held residues, and plots the residues in `build/first_run/` |
| `make stage-levels` | Runs the 64-level stage bench of the CI rows at the typical corner, about 10 minutes |
| `make layout` | Draws the bootstrapped switch and the CDAC in Magic and writes their GDS to `build/layout/` |
| `make check` | Builds the netlists, the d_cosim model, the gate-level logic and the stage levels, and runs the pytest cases, the logic benches, the gate-level bench and the schematic check |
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
| `make review-dac-late` | Converts the threshold levels at slow and cold with the DAC bits 0.8 ns late, as the routed logic drives them |
| `make datasheet RUN="..."` | Writes the datasheet's tables from the whole signoff run in `build/signoff`, naming it as RUN |
| `make doc/plots/conversion_timing.png` | Draws the timing diagram of one conversion from the RTL in Icarus |

CI (`.ci/run`) runs `make check`, then `signoff run` on every configuration, and prints `signoff/pending`.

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
| `doc/` | The design review, the layout description, the logic flow, the crossed-corner table and notes on design failures |
