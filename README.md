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

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, 1.0 Vppd about vcm |
| vrefp, vrefn, vcm | input | References (0.9 V and 0.4 V) and common mode (0.65 V) from the system |
| clk | input | Bit clock, 200 MHz, 20 cycles a conversion |
| rst_n | input | Asynchronous reset, active low; also resets the dither generator |
| pd | input | Power-down, active high; stops the logic clock and opens every analog branch |
| dither_en | input | Dither on when high; with it low the dithered code equals the code |
| resp, resn | output | Residue, 8 (Vin - (code_new - 15.5) LSB), LSB = 31.25 mV |
| code1 to code5 | output | Code of the conversion, MSB first |
| code_new1 to code_new5 | output | Dithered code that the DAC applied |
| dither | output | High when the applied dither was +1 |
| valid | output | High from the third conversion after pd or rst_n is released |
| hold | output | Rises at R_19 of every conversion and falls at R_9; the back-end holds the residue on its rising edge |
| vdd, vddd, vss | supply | Analog supply, logic supply, ground |

The codes, dither and valid change at R_19, with the hold edge of the conversion that they describe. The benches clock their back-end switch from hold alone.

## Phases

A conversion is 20 cycles of the 5 ns bit clock. R_k is the rising edge that starts cycle k and F_k the falling edge in its middle.

| Edge | Event |
|---|---|
| R_0 | sample rises: top plates to vcm, bottom plates track the input |
| R_3 | sample falls: the top-plate switches open and set the sampling instant, and the segments open later, 0.8 ns at typ and 1.3 ns at cold on the extracted switch |
| F_3 | en rises and the DAC drivers apply code 16 |
| R_4 to R_8 | comp_clk strobes the comparator for the first half of each cycle |
| F_4 to F_7 | bits 1 to 4 are latched and the next trial bit is set |
| F_8 | bit 5 is latched, the dithered code and the half-LSB step reach the DAC, amp_rst falls |
| R_9 | amp rises and the summing-node switches close, hold falls |
| R_19 | hold rises and the back-end holds the residue; code, code_new, dither and valid change |
| F_19 | amp falls, amp_rst rises and en falls, so the drivers release the bottom plates before the next sample |

## Results

Every figure below comes from one clean-clone `.ci/run`, on the commit that merged the benches' schematic back-end switch, with an empty HOME. Its `signoff run signoff/newdip.toml` ended SIGNOFF OPEN, with every failed row on the pending list, and `signoff run signoff/bootstrap.toml` ended SIGNOFF OPEN on the held-output SFDR alone, since the CDAC that loads the switch is not drawn. Each bench simulates the drawn bootstrapped switch with its extracted capacitance and every other block as schematic. The logic bench runs in Icarus. The worst corner is named where the row runs at several.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Held-output SFDR, 4.9 MHz full scale | 64 dB or more | 88.4 dB | cold |
| Held-output SFDR, 5 mismatch samples | 64 dB or more | 97.8 dB | typ only |
| Bootstrap device voltage above vdd | 0.1 V or less | 0.078 V | cold |
| Residue range over 64 levels, both dither signs | 0.5 V or less | 0.315 V | cold |
| Residue range next to the thresholds and at both ends | 0.5 V or less | 0.375 V | fast |
| Residue range next to the thresholds, 10 mismatch samples | 0.5 V or less | 0.437 V | typ only |
| Comparator offset sigma at the preamp input, 30 mismatch samples (1) | 4 mV or less | 1.84 mV | typ only |
| Preamp gain | 5 or more | 5.14 | slow |
| Preamp output time constant | 0.15 ns or less | 0.144 ns | cold |
| Power at 10 MS/s (2) | 4 mW or less | 1.02 mW, logic not included | typ only |
| Power-down current (2) | 10 uA or less | 0.48 uA, logic not included | fast, 100 C |
| Wake time to a settled, valid residue | 1000 ns or less | 308 ns | every corner |
| Reconstruction error over 64 levels (3) | 1 LSB (10-bit) or less | 0.397 LSB | cold |
| Residue gain error before calibration (stretch) | 3% or less | 0.39% | slow |
| Amplifier phase margin, differential and common mode | 60 and 45 degrees or more | 74.4 and 62.3 degrees | fast |
| Bias start-up from zero current | 300 ns or less | 253 ns | slow |
| DPCSN failures, unknown outputs after reset | 0 | 0 and 0 | Icarus |

1. The offset at the stage input is the offset at the preamp divided by the top plates' attenuation, which the threshold bench prints as `attenuation`, the first decision's top-plate step over its ideal 0.25 V. It is 0.577 at typ, so the offset sigma at the stage input is 3.19 mV.
2. The power and power-down benches also count the benches' back-end sampler, which is not a part of the stage.
3. The error is 0.016 to 0.023 LSB at typ, slow and fast. At cold it follows the input's sign, between -0.32 and +0.40 LSB, while the schematic switch gives 0.022 LSB at cold. On the extracted switch the top-plate switches get too little gate drive at cold to settle the top plates before the sampling instant, as the design failure note on the cold error describes, and that is not mended yet.

The same run gave these figures at each corner.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| Held-output SFDR (dB) | 99.01 | 93.50 | 88.36 | 104.78 |
| Segments opening after the top switches (ps) | 816 | 1257 | 1281 | 558 |
| Bootstrap device voltage above vdd (V) | 0.071 | 0.067 | 0.078 | 0.066 |
| Residue range over 64 levels (V) | 0.312 | 0.311 | 0.315 | 0.312 |
| Reconstruction error (LSB) | 0.020 | 0.023 | 0.397 | 0.016 |
| Residue gain error (%) | 0.089 | 0.393 | 0.368 | 0.073 |
| Residue range next to the thresholds (V) | 0.375 | 0.373 | 0.373 | 0.375 |
| Top-plate attenuation | 0.577 | 0.605 | 0.644 | 0.531 |
| Preamp gain | 5.99 | 5.14 | 5.71 | 6.65 |
| Preamp output time constant (ns) | 0.121 | 0.126 | 0.144 | 0.110 |
| Amplifier phase margin (deg) | 79.5 | 83.2 | 89.5 | 74.4 |
| Common-mode loop phase margin (deg) | 70.5 | 78.4 | 78.1 | 62.3 |
| Feedback factor | 0.054 | 0.058 | 0.058 | 0.049 |
| Bias start-up (ns) | 222 | 253 | 225 | 211 |
| Wake time (ns) | 307.8 | 307.8 | 307.8 | 307.8 |
| Valid residues outside 1% | 0 | 0 | 0 | 0 |

`signoff/bootstrap.toml`, which runs the same sampler bench at reltol 1e-4, gave 99.01, 92.32, 88.08 and 105.57 dB at typ, slow, cold and fast.

The crossed corners, which pair each process corner with the other ends of the supply and temperature ranges, are run outside CI by `make crossings` on the schematic. On the circuits of the CI run above every row holds at all seven, and `doc/crossings.md` gives the figures. The weakest is ss transistors with bcs passives at 1.08 V and 100 C, where the amplifier's open-loop gain falls to 61 dB and the loop bench's large step is 1.5% short after 50 ns. The seven crossings of that table ran side by side as seven `signoff sim benches/crossings.toml` commands, one a crossing, each with the make target's benches, and `scripts/crossings_table.py` wrote the table from their logs.

The power and power-down figures leave out the logic, which runs as its d_cosim model and draws no current until the synthesised kit-cell netlist replaces it. The SNDR rows, the agreement of the model with the transistors and the timing of the logic wait for the stage model and the OpenROAD flow.

![Reconstruction error against the input](doc/plots/stage_error_typ.png)

The plot shows the reconstruction error of the 64 levels at the typical corner, with the residue gain and offset fitted. `benches/stage_post.py` drew it in the typical-corner stage run of the CI run above, with the extracted switch.

Rows that are not met, and the parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Mismatch

In a mismatch sample every instance of a kit MOS device, cap_cmim and poly resistor draws its own mismatch. Copies made with `m` share one draw. The kit scales a MOS device's draw as one device of m times the area, but a cap_cmim's draw by the unit's own area, so m copies of a capacitor keep a single unit's sigma. The matched pairs of the preamp, the latch, the amplifier and the bias, each of the CDAC's 64 unit capacitors and each of the eight unit capacitors that make up the amplifier's two feedback capacitors Cf are therefore separate instances. One copy made with `m` remains, the preamp's tail source (m = 39), which needs no matching. The kit's cparasitic wire loads and the extracted wiring of the drawn switch carry no mismatch.

## CI cost

The signoff simulations run at `reltol=1e-3` with Gear integration. Before that setting was kept, the stage bench was run on the schematic at both settings, with these results (`signoff sim` of a copy of `signoff/newdip.toml` at each setting, `build/compare/`). The runs at 1e-4 at typ and slow did not finish within the bench's time-out on the loaded machine, so their place is taken by the CI run of the first landing at 1e-4 (0.0152 LSB at typ and 0.36% gain error at slow, before the switch was repaired).

| Corner | reltol | error_lsb | residue_max_v | gain_error_pct | hold_step_mv |
|---|---|---|---|---|---|
| cold | 1e-4 | 0.0204 | 0.3122 | 0.137 | 0.017 |
| cold | 1e-3 | 0.0206 | 0.3122 | 0.137 | 0.017 |
| fast | 1e-4 | 0.0279 | 0.3125 | 0.070 | 0.006 |
| fast | 1e-3 | 0.0284 | 0.3125 | 0.069 | 0.005 |
| typ | 1e-3 | 0.0137 | 0.3123 | 0.088 | 0.007 |
| slow | 1e-3 | 0.0227 | 0.3115 | 0.364 | 0.010 |

`.ci/run` prints the CPU time of every simulation from the run folders (`scripts/ci_cost.py`) and the shell's own account of its commands' CPU time.

The budget of 180 CPU-minutes and 30 minutes of wall time on 8 cores is not met yet. The first clean-clone `.ci/run` on the extracted switch took 78 minutes of wall time and 524 CPU-minutes of simulation, as `scripts/ci_cost.py` printed from its run folders, with 9856 s of CPU in the stage bench. The run whose figures the Results give, after the change below and the resized switch control, took 40 minutes of wall time and 263.5 CPU-minutes, with 4386 s in the stage bench, 3516 s in the nine sampler runs and 2334 s in the fourteen threshold runs. `signoff/pending` lists the budget as `ci_budget`.

The back-end sampler of the benches now simulates its copy of the switch from the schematic, as `bench_bootstrap`, which the Makefile writes from the schematic netlist of `newdip_bootstrap`. The stage's own switch stays extracted, and each run folder's `cells.spice` holds its extracted netlist. The stage, threshold, wake-up, power and power-down benches therefore carry one extracted switch instead of two. You can see the effect on the stage bench at fast below, run once before and once after the change, side by side on the same machine (`signoff sim signoff/newdip.toml stage --corner fast -j 1`). The CPU time is the user time of `signoff sim`, and the figures are extracted in both runs.

| Stage bench at fast | Back-end switch extracted | Back-end switch schematic |
|---|---|---|
| CPU time (s) | 1895 | 1410 |
| error_lsb | 0.0169 | 0.0177 |
| residue_max_v | 0.3124 | 0.3124 |
| gain_error_pct | 0.069 | 0.067 |
| hold_step_mv | 0.008 | 0.006 |
| first_code31_mv | 476.56 | 476.56 |
| Fitted gain | 7.9945 | 7.9946 |

The codes of all 68 conversions are the same in both runs, and no held residue moves by more than 0.014 mV.

The shorter benches were run the same way, before and after, extracted in both. The CPU time is the user time of `signoff sim`, except in the threshold runs (1).

| Bench, corner, command | Figure | Back-end switch extracted | Back-end switch schematic |
|---|---|---|---|
| wakeup, fast, `signoff sim signoff/newdip.toml wakeup --corner fast -j 1` | CPU time (s) | 471 | 346 |
| | wake_ns | 307.8 | 307.8 |
| | valid_unsettled | 0 | 0 |
| | Output common mode when held, 20th conversion (V) | 0.6743 | 0.6714 |
| power, typ, `signoff sim signoff/newdip.toml power --corner typ -j 1` | CPU time (s) | 83 | 69 |
| | power_mw | 0.8043 | 0.8003 |
| | analog_mw | 0.7957 | 0.7938 |
| thresholds, fast, `signoff sim signoff/newdip.toml thresholds --corner fast -j 1`, corner run only (1) | ngspice time of the run (s) | 195 | 151 |
| | residue_max_v | 0.3753 | 0.3753 |
| | attenuation | 0.5665 | 0.5664 |
| | strobe_settling_lsb | 0.0437 | 0.0436 |
| | wrong_decisions | 4 | 4 |
| | msb_fall_ns and msb_rise_ns | 0.070 and 0.257 | 0.070 and 0.257 |
| powerdown, fast at 100 C, `signoff sim signoff/newdip.toml powerdown --corner fast --at temp=100 -j 1` | CPU time (s) | 48 | 34 |
| | idd_ua | 0.4647 | 0.4249 |
| | analog_ua | 0.3241 | 0.3241 |
| | reference_ua | 0.1406 | 0.1009 |

1. The threshold runs were stopped after the corner run, while they went on to the mismatch samples that `--corner fast` adds, so their time is the one that ngspice printed for the single-thread corner run (`rusage totalcputime`).

In the wake-up runs the codes of all 20 conversions are the same, and the held residues agree within 0.006 mV from the second conversion on. In the threshold runs the codes of all 10 conversions are the same and the held residues agree within 0.014 mV. The power falls by 0.5% because the bench's supply also charges the back-end switch, whose schematic has no wiring capacitance. The power-down current falls by 0.040 uA, all of it in the current of the vcm source, which also feeds the back-end's switch, while the supply current is unchanged. Both figures still count the back-end, which is a part of the bench and not of the stage.

`signoff/bootstrap.toml` keeps `reltol=1e-4`. Its sampler bench was run at cold and typ as it stands (`signoff sim signoff/bootstrap.toml sampler --corner cold,typ -j 2`) and from a copy of the file with `reltol=1e-3`, with the figures below. Both runs are extracted.

| Sampler bench, extracted switch | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| sfdr_db at cold | 85.67 | 86.33 |
| sfdr_db at typ | 99.72 | 98.03 |
| segment_delay_ps at cold | 2763.6 | 2764.1 |
| segment_delay_ps at typ | 1678.3 | 1686.7 |
| CPU time of both runs (s) | 1146 | 804 |

At 1e-3 the worst corner reads 0.66 dB better and typ 1.7 dB worse. At that setting the configuration would also repeat the sampler runs of `signoff/newdip.toml` figure for figure, so the tighter tolerance is the only thing it adds, and it stays.

## Sign-off

The project needs `signoff`, the installed sign-off command, which judges every bench and check against the locked limits in `signoff/newdip.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog, Magic, and Python 3 with numpy, scipy, matplotlib, pytest and the klayout module.

| Command | What it does |
|---|---|
| `make stage` | Runs the stage bench at the typical corner and prints its figures |
| `make layout` | Draws the bootstrapped switch in Magic and writes its GDS to `build/layout/` |
| `make check` | Builds the netlists, the d_cosim model and the stage levels, and runs the pytest cases, the logic benches and the schematic check |
| `make schematic-check` | Compares each cell's netlist with its reference in `tests/cases/netlists/`: port order, device names, models and sizes, and topology through netgen |
| `make bench BENCH=loop CORNER=slow` | Runs one bench at one corner |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | Runs the seven crossed corners of `benches/crossings.toml` one at a time, outside CI, and writes `doc/crossings.md` |
| `make review-dr2` | Runs the forced-code fixture with and without the comparator at the four corners and compares the residues |
| `make review-dr4` | Moves the back-end's edge by 0.3 ns either way at slow and fast and compares the held residues |
| `make review-dr9` | Converts levels 2 mV either side of each of the 31 comparator thresholds at slow and prints every decision with its residue |
| `make review-dr12` | Runs the wakeup bench with pd released on a rising clock edge at the four corners |

CI (`.ci/run`) runs `make check`, then `signoff run` on every configuration, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | The six leaf cells as wired xschem schematics, with the reason for each size beside the device, and a symbol for each whose pin order is the `.subckt` port order |
| `layout/` | The Magic Tcl script that draws the bootstrapped switch, described in `doc/layout.md` |
| `spice/` | The hand-written top level `newdip_stage` |
| `rtl/` | The logic in SystemVerilog and the d_cosim wrapper |
| `tb/` | Self-checking Icarus benches of the logic |
| `benches/` | ngspice benches and their post scripts |
| `newdip/` | Measurement code in Python |
| `tests/` | pytest cases, bench inputs and reference netlists in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | The design review, the layout description, the crossed-corner table and notes on design failures |
