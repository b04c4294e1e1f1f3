# Logic flow

The logic `newdip_sar`, with the DPCSN, the dither generator and the kit's clock gate, goes through the stock OpenROAD flow of the kit (ORFS, platform ihp-sg13g2) from synthesis to detailed routing. OpenSTA then times the routed logic with its extracted wiring, once at the slow Liberty corner (slow_1p08V_125C) and once at the fast one (fast_1p32V_m40C), each in a session of its own, with a 5% derate on every cell and net, early and late.

## Files

| File | Contents |
|---|---|
| `flow/config.mk` | The ORFS configuration of `newdip_sar` |
| `flow/newdip_sar.sdc` | The constraints, each with its reason |
| `flow/post_cts.tcl` | The timing repair after the clock tree, against the built tree |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl`, `flow/fill.tcl` | The kit's routing tracks, the global-routing layer adjustment and the fillers before detailed routing |
| `flow/report.tcl` | The routed timing at one corner |
| `flow/bench.py` | The `flow` command bench: runs the flow into an empty folder, times both corners and prints the figures |
| `flow/pin_loads.sp` | The ngspice deck that measures the loads of the analog pins |
| `flow/reference.mk`, `flow/reference.sdc`, `flow/reference.tcl`, `flow/reference.py` | The synthesis and timing of the DPCSN beside the conventional adder |
| `tests/cases/flow/newdip_dpcsn_adder.sv` | The conventional adder, with the DPCSN's ports |

## Running it

| Command | What it does |
|---|---|
| `signoff sim signoff/newdip.toml flow --out DIR` | Runs the `flow` bench, which prints `setup_slack_ns`, `hold_slack_ns`, `route_violations` and `decision_to_dac_ns` |
| `make flow` | Runs the same bench into `build/flow` |
| `make flow-reference` | Synthesises the DPCSN and the adder and prints their decision-to-DAC delays at slow |
| `make flow-loads` | Measures the loads of the analog pins that the SDC uses |

The bench reads SystemVerilog through the flow's slang frontend (`SYNTH_HDL_FRONTEND = slang`), which defines `SYNTHESIS`. The flow reads the kit's Liberty cells before the RTL, and read_slang takes them as black boxes, so `sg13g2_lgcp_1` needs no stub. The flow's `make lvs` fails as installed and the bench leaves it out. It writes no GDS. A run leaves its ODB and logs in the `orfs` folder of its run folder, which you must not commit.

## Settings

The flow takes these settings from the kit's list of traps between a stock flow and sign-off, except the setup move sequence and the floorplan, which are its own.

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow fast | The flow then repairs both Liberty corners, not one |
| `HOLD_SLACK_MARGIN` | 0.05 ns | Repairs hold with some margin at both corners |
| `SETUP_MOVE_SEQUENCE` | unbuffer, sizeup, swap, clone | With the buffer moves the repair hung a chain of 16 buffers on the DPCSN's branch to code_new, which then missed setup at slow (1) |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | The port budgets count from the built tree, so the SDC is read again after it and before the repair |
| `SKIP_REPORT_METRICS` | 1 | pd gates the clock ahead of every reference pin, the case in which the kit's notes say that report_checks -from never ends |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | The Liberty fanout limit of 8 binds the clock tree too |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | 0.48 um by 0.42 um on Metal1 to Metal5, adjustment 0.3 | The platform's tracks miss the cells' grid |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | No decap cells |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50%, 0.70 | Keeps the floorplan small |
| `NUM_CORES` | 2 | |

1. `signoff sim signoff/newdip.toml flow --out /work/runs/flow/sim_final`, on the commit before the setup move sequence, left code_new[4] and code_new[5] late at slow by 0.50 and 0.41 ns, and the DAC pins' worst slack 7 ps better than the results below give.

The die is 130.8 um square, most of it the 17.5 um margin of the kit's power ring. The flow's synthesis gives 272 cells, 50 of them flip-flops.

## Constraints

The clock is the 200 MHz bit clock, 5 ns. Every port budget counts from the registers' mean clock arrival (`at_mean_arrival` of the sign-off tool's `sdc.tcl`), so it follows the built tree. The SDC names ports only.

| Ports | Budget | Where the number comes from |
|---|---|---|
| comp | arrives 1.0 ns after the rising edge, at the earliest on it | The StrongARM latch decides within 1 ns of the strobe at slow, and a falling-edge register takes the decision |
| dacp1 to dacp5, dacn1 to dacn5, term, en | reach the pin 1.7 ns before the strobe reaches comp_clk | A trial bit or the final code leaves its falling-edge register half a cycle before the next strobe. With the DAC bits held back 0.8 ns against the strobe, the threshold bench at slow leaves 0.083 LSB of the step at the strobe, within the plan's 0.1 LSB, so the DAC and the preamp settle in 1.7 ns there (below) |
| The dithered data at the A1 inputs of the DAC select's muxes | a second cycle for setup | A mux passes its A0 input, the trial bits, through the search. Its A1 input reaches the pin only when the bit-5 flip-flop selects it at F_8, a cycle after the last search bit settles at F_7 |
| comp_clk, amp, amp_rst | reach the pin before the next edge of either polarity | The phase plan puts each analog event half a cycle from the next one that depends on it |
| sample | reaches the pin 1.2 ns before the next falling edge | The switch's segments open up to 1.2 ns after its top-plate switches (extracted, at cold), all before en turns the drivers on at F_3 |
| hold | reaches the pin 0.3 ns before the next falling edge | The back-end's switch opens up to 0.3 ns after hold rises at R_19 (DR4), before amp falls at F_19 |
| code1 to code5, code_new1 to code_new5, dither, valid | reach the pin within one cycle | They stay for the 20 cycles of a conversion |
| rst_n, pd, dither_en | 5 ns, no hold check | rst_n and pd come without a clock and the logic synchronises their release, and dither_en is a mode setting with no clock of its own |

The DAC pins' budget counts from the strobe itself. A generated clock on comp_clk carries the clock's path through the tree, the strobe gate and the output buffer, which puts the strobe 0.85 ns after the clock pin at slow, where the registers' mean clock arrives after 0.57 ns. Before the tree is built the budget counts from the registers' clock. The 1.7 ns settling budget is the slow corner's, and the SDC keeps it at fast. Each input is driven as by sg13g2_buf_4. Each analog pin carries the gate charge that `make flow-loads` measured on the schematics at ss, wcs, 1.08 V and 100 C, plus 10 fF of wire, which is the stage's estimate for its long logic nets. The other outputs carry 10 fF.

| Pin | Gates (fF) | Load in the SDC (fF) |
|---|---|---|
| dacp1, dacn1 | 20.9 | 31 |
| dacp2, dacn2 | 14.9 | 25 |
| dacp3, dacn3 | 8.8 | 19 |
| dacp4, dacn4 | 4.7 | 15 |
| dacp5, dacn5, term | 2.4 | 13 |
| en | 111.7 | 122 |
| sample | 5.6 | 16 |
| comp_clk | 13.3 | 24 |
| amp | 21.4 | 32 |
| amp_rst | 57.0 | 67 |
| hold (the benches' back-end switch) | 5.6 | 16 |

## Results

The figures below come from `signoff sim signoff/newdip.toml flow --out /work/runs/lead/flow3`. They are routed figures, with the wiring extracted by OpenRCX from the routed layout. OpenRCX reads the platform's one set of rules, so the wiring is nominal at both corners, where the sign-off tool's own timing of a block puts it about 11% above nominal at slow and below at fast.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack (ns) | 0.103 | 0.501 | setup_slack, at least 0: met |
| Hold slack (ns) | 0.301 | 0.127 | hold_slack, at least 0: met |
| Violations after detailed routing | 0 | | route_violations, at most 0: met |
| Decision to DAC pin (ns) | 1.574 | 0.667 | decision_path, 1.0 or less at slow (stretch): missed |

The worst setup slack at slow belongs to the DAC pins, which the bit-5 flip-flop reaches 0.103 ns before the strobe less its 1.7 ns. comp meets its falling-edge registers with 0.577 ns to spare at slow, which the timing log of the run prints as comp_slack_slow_ns.

The decision path starts at the clock pin, runs through the clock gate, the tree and the inverter of the falling-edge clock to the bit-5 flip-flop, dpcsn.lsb_match, and on through its mux to the worst DAC pin, dacp2.

| Cell | Delay at slow (ns) | Arrival (ns) |
|---|---|---|
| clk input, driven as by sg13g2_buf_4 | 0.016 | 0.016 |
| Clock gate root_gate.gate, sg13g2_lgcp_1 | 0.120 | 0.136 |
| Two tree buffers, sg13g2_buf_4 | 0.335 | 0.471 |
| Clock inverter, sg13g2_inv_1 | 0.062 | 0.533 |
| Bit-5 flip-flop, sg13g2_dfrbpq_2, clock to Q, fanout 7 | 0.417 | 0.950 |
| Placement buffer, sg13g2_buf_1 | 0.181 | 1.130 |
| DAC select mux dpcsn.select.select[2].p_side, sg13g2_mux2_2 | 0.291 | 1.421 |
| Output buffer, sg13g2_buf_4, into 27 fF with its wire | 0.152 | 1.574 |

Between the flip-flop and the pin lie exactly the one mux of the RTL and the two buffers that the flow adds: the placement repair splits the flip-flop's fanout of 12, and the port buffering drives the pin. The stretch row's 1 ns counts from the clock pin, and the clock alone takes 0.53 ns to reach the flip-flop, so the row is missed by the tree and not by the logic after the flip-flop.

The routed logic reaches a DAC pin 1.574 ns after the falling clock edge at the pin and the strobe 0.849 ns after the rising edge, so the DAC bits arrive 0.73 ns later against the strobe than in the d_cosim model, which delays every output alike. `make review-dac-late` converts the threshold levels with the DAC bits held back by 0.8 ns, at slow and cold, with `signoff sim benches/review/review.toml thresholds_late_dac --corner slow,cold -j 2`.

| Corner | CDAC | Held back (ns) | Top plates' move after a strobe (LSB) | Largest residue (V) |
|---|---|---|---|---|
| slow | schematic | 0 | 0.045 | 0.374 |
| slow | schematic | 0.8 | 0.083 | 0.374 |
| cold | schematic | 0 | 0.114 | 0.375 |
| cold | schematic | 0.8 | 0.338 | 0.375 |
| slow | drawn | 0 | 0.038 | 0.388 |
| slow | drawn | 0.8 | 0.174 | 0.387 |
| cold | drawn | 0 | 0.107 | 0.389 |
| cold | drawn | 0.8 | 0.369 | 0.388 |

The rows held back by 0 come from clean-clone CI runs, on the schematic CDAC the run before the model and on the drawn CDAC the run of the README's Results. The rows held back by 0.8 ns come from `make review-dac-late` on each. Every run keeps the residue within the threshold_range row with the DAC bits late. The SDC's 1.7 ns settling budget was taken from the schematic CDAC at slow. On the drawn CDAC, whose MSB plate carries 85 fF of wiring more, the same delay leaves 0.174 LSB at the strobe at slow, over the plan's 0.1 LSB, so the budget is not shown on the drawn CDAC and `signoff/pending` lists it. At cold the pull-downs of the DAC drivers settle slowly, as the design failure note on the CDAC's MSB driver at cold describes. The kit has no Liberty file at 0 C, so the flow cannot time the logic there.

The routed logic fills 65% of its core, and fillers take the rest of its rows. The whole bench took 2.0 CPU-minutes and 1.6 minutes of wall time on two threads, as `flow/bench.py` printed.

## DPCSN against the conventional adder

`make flow-reference` first runs the DPCSN's own Icarus bench, tb/dpcsn_tb.sv, on the adder with only the module's name changed, and it passes all 384 cases. It then synthesises `newdip_dpcsn` and `newdip_dpcsn_adder` alone through the same stock synthesis on the same cells, and OpenSTA times each synthesised netlist at slow with the 5% derate and the DAC pins' loads. The netlists have no tree and no wiring, so each path runs from the clock pin through the falling-edge clock's inverter to the bit-5 flip-flop and on to the worst bit of dac_code.

| Design | Decision to DAC at slow (ns) |
|---|---|
| DPCSN, `newdip_dpcsn` | 1.079 |
| Conventional adder, `newdip_dpcsn_adder` | 1.541 |
| Ratio, DPCSN to adder | 0.70 |

In the DPCSN the bit-5 flip-flop drives the DAC select's mux, and the mux drives the pin. In the adder a buffer and four gates follow the flip-flop, and the last drives the p side's load with a 0.37 ns slope. The reference forms its p side by inverting the sum, as a conventional design would.
