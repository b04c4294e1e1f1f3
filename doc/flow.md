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

The die is 130.8 um square, most of it the 17.5 um margin of the kit's power ring. Synthesis gives 274 cells, 50 of them flip-flops.

## Constraints

The clock is the 200 MHz bit clock, 5 ns. Every port budget counts from the registers' mean clock arrival (`at_mean_arrival` of the sign-off tool's `sdc.tcl`), so it follows the built tree. The SDC names ports only.

| Ports | Budget | Where the number comes from |
|---|---|---|
| comp | arrives 1.0 ns after the rising edge, at the earliest on it | The StrongARM latch decides within 1 ns of the strobe at slow, and a falling-edge register takes the decision |
| dacp1 to dacp5, dacn1 to dacn5, term, en | reach the pin 2.0 ns before the next rising edge | A trial bit or the final code leaves its falling-edge register 2.5 ns before the next strobe. The DAC (time constant 0.25 ns or less) and the preamp (0.15 ns or less) need 2 ns of that half cycle to settle an 8-LSB step to 0.1 LSB at slow, as the phase plan of the architecture and finding DR9 of its design review set. That leaves the logic 0.5 ns from its clock to the pin |
| comp_clk, amp, amp_rst | reach the pin before the next edge of either polarity | The phase plan puts each analog event half a cycle from the next one that depends on it |
| sample | reaches the pin 1.2 ns before the next falling edge | The switch's segments open up to 1.2 ns after its top-plate switches (extracted, at cold), all before en turns the drivers on at F_3 |
| hold | reaches the pin 0.3 ns before the next falling edge | The back-end's switch opens up to 0.3 ns after hold rises at R_19 (DR4), before amp falls at F_19 |
| code1 to code5, code_new1 to code_new5, dither, valid | reach the pin within one cycle | They stay for the 20 cycles of a conversion |
| rst_n, pd, dither_en | 5 ns, no hold check | rst_n and pd come without a clock and the logic synchronises their release, and dither_en is a mode setting with no clock of its own |

The 2 ns settling budget is the slow corner's, and the SDC keeps it at fast. Each input is driven as by sg13g2_buf_4. Each analog pin carries the gate charge that `make flow-loads` measured on the schematics at ss, wcs, 1.08 V and 100 C, plus 10 fF of wire, which is the stage's estimate for its long logic nets. The other outputs carry 10 fF.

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

The figures below come from `signoff sim signoff/newdip.toml flow --out /work/runs/flow/sim_final5`, on the RTL of main before the DPCSN's restructuring. They are routed figures, with the wiring extracted by OpenRCX from the routed layout. OpenRCX reads the platform's one set of rules, so the wiring is nominal at both corners, where the sign-off tool's own timing of a block puts it about 11% above nominal at slow and below at fast.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack (ns) | -0.759 | -0.027 | setup_slack, at least 0: missed |
| Hold slack (ns) | 0.070 | 0.026 | hold_slack, at least 0: met |
| Violations after detailed routing | 0 | | route_violations, at most 0: met |
| Decision to DAC pin (ns) | 2.057 | 0.865 | decision_path, 1.0 or less at slow (stretch): missed |

Every setup miss ends at a DAC pin, all ten at slow and dacp2, dacn2 and dacn3 at fast. At slow the worst path to six of them starts at the bit-5 flip-flop, and to bits 1 and 4 at the search registers trial[3] and trial[4]. The worst hold slack belongs to the strobe itself, whose edge reaches comp_clk 0.026 ns after the registers' mean clock at fast. comp meets its falling-edge registers with 0.612 ns to spare at slow, which the timing log of the run prints as comp_slack_slow_ns.

The decision path starts at the clock pin, runs through the clock gate, the tree and the inverter of the falling-edge clock to the bit-5 flip-flop, dpcsn.lsb_match, and on to the worst DAC pin, dacp2.

| Cell | Delay at slow (ns) | Arrival (ns) |
|---|---|---|
| clk input, driven as by sg13g2_buf_4 | 0.017 | 0.017 |
| Clock gate root_gate.gate, sg13g2_lgcp_1 | 0.166 | 0.183 |
| Three tree buffers, sg13g2_buf_4 | 0.460 | 0.644 |
| Clock inverter, sg13g2_inv_1 | 0.054 | 0.698 |
| Bit-5 flip-flop, sg13g2_dfrbpq_2, clock to Q | 0.324 | 1.022 |
| sg13g2_nand2_2, fanout 7 | 0.184 | 1.206 |
| Placement buffer, sg13g2_buf_2 | 0.196 | 1.403 |
| sg13g2_nor4_2 | 0.180 | 1.582 |
| sg13g2_or4_1 | 0.256 | 1.838 |
| sg13g2_inv_2 | 0.085 | 1.923 |
| Output buffer, sg13g2_buf_8, into 27 fF with its wire | 0.133 | 2.057 |

The clock reaches the flip-flop 0.70 ns after the pin, and the register's clock to Q and the logic after it take 1.36 ns. In the RTL of main, synthesis merges the DPCSN's mux with the carry conditions and the end-code flag, so four gates follow the flip-flop. The design failure note on the late DAC pins gives the cause and what closing it needs.

The routed logic fills 65% of its core, and 899 fillers take the rest of its rows. The whole bench took 2.0 CPU-minutes and 1.5 minutes of wall time on two threads, as `flow/bench.py` printed and `time` confirmed (1 min 52 s of user and 10 s of system time). Global routing took 13 s of wall time and detailed routing 45 s. With the 147 CPU-minutes of the present CI run the bench brings CI to about 149 of its 180 CPU-minutes.

## DPCSN against the conventional adder

`make flow-reference` first runs the DPCSN's own Icarus bench, tb/dpcsn_tb.sv, on the adder with only the module's name changed, and it passes all 384 cases. It then synthesises `newdip_dpcsn` and `newdip_dpcsn_adder` alone through the same stock synthesis on the same cells, and OpenSTA times each synthesised netlist at slow with the 5% derate and the DAC pins' loads. The netlists have no tree and no wiring, so each path runs from the clock pin through the falling-edge clock's inverter to the bit-5 flip-flop and on to the worst bit of dac_code.

| Design | Decision to DAC at slow (ns) |
|---|---|
| DPCSN, `newdip_dpcsn` | 1.245 |
| Conventional adder, `newdip_dpcsn_adder` | 1.700 |
| Ratio, DPCSN to adder | 0.73 |

In the DPCSN four gates follow the flip-flop, where synthesis has merged the mux into the carry conditions. In the adder four gates follow it too, and the last drives its load with a 0.58 ns slope.
