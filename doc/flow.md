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

1. `make flow` at the parent of commit bf5c584, which set the move sequence, left code_new[4] and code_new[5] late at slow by 0.50 and 0.41 ns, and the DAC pins' worst slack 7 ps better than the run that commit recorded.

The die is 130.8 um square, most of it the 17.5 um margin of the kit's power ring. The flow's synthesis gave 272 cells, 50 of them flip-flops, in the run recorded at commit bf5c584.

## Constraints

The clock is the 200 MHz bit clock, 5 ns. The comparator's ports, comp and the DAC pins, count from the strobe at comp_clk, and every other port budget counts from the registers' mean clock arrival (`at_mean_arrival` of the sign-off tool's `sdc.tcl`), so each follows the built tree. The SDC names ports only.

| Ports | Budget | Where the number comes from |
|---|---|---|
| comp | arrives 1.0 ns after the strobe at comp_clk, at the earliest on it | The StrongARM latch decides within 1 ns of the strobe at slow, and a falling-edge register takes the decision |
| dacp1 to dacp5, dacn1 to dacn5, term, en | reach the pin 1.75 ns before the strobe reaches comp_clk | A trial bit or the final code leaves its falling-edge register half a cycle before the next strobe. The settling fixture puts the preamp's output within 0.1 LSB of its final value 1.72 ns after the DAC pin's edge at slow, the slowest corner that the flow times (DAC and preamp settling, below) |
| The dithered data at the A1 inputs of the DAC select's muxes | a second cycle for setup | A mux passes its A0 input, the trial bits, through the search. Its A1 input reaches the pin only when the bit-5 flip-flop selects it at F_8, a cycle after the last search bit settles at F_7 |
| comp_clk, amp, amp_rst | reach the pin before the next edge of either polarity | The phase plan puts each analog event half a cycle from the next one that depends on it |
| sample | reaches the pin 1.2 ns before the next falling edge | The switch's segments open up to 1.2 ns after its top-plate switches (extracted, at cold), all before en turns the drivers on at F_3 |
| hold | reaches the pin 0.3 ns before the next falling edge | The back-end's switch opens up to 0.3 ns after hold rises at R_19 (DR4), before amp falls at F_19 |
| code1 to code5, code_new1 to code_new5, dither, valid | reach the pin within one cycle | They stay for the 20 cycles of a conversion |
| rst_n, pd, dither_en | 5 ns, no hold check | rst_n and pd come without a clock and the logic synchronises their release, and dither_en is a mode setting with no clock of its own |

The ports comp and the DAC pins count from the strobe itself. A generated clock on comp_clk carries the clock's path through the tree, the strobe gate and the output buffer, which puts the strobe 0.905 ns after the clock pin at slow, where the registers' mean clock arrives after 0.570 ns, in the run of the Results. Timed from the registers' clock, as the SDC did before commit c98054e, comp's slack at slow read 0.577 ns, where the strobe gives 0.234 ns on the same budgets (`make flow` at commits 4955edb and c98054e). Before the tree is built both count from the registers' clock. The 1.75 ns settling budget is the slow corner's, and the SDC keeps it at fast. Each input is driven as by sg13g2_buf_4. Each analog pin carries the gate charge that `make flow-loads` measured on the schematics at ss, wcs, 1.08 V and 100 C, recorded at commit bf5c584, plus 10 fF of wire, which is the stage's estimate for its long logic nets. The other outputs carry 10 fF.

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

The figures below come from `make flow` at commit 8865305, which runs the `flow` bench into `build/flow`. They are routed figures, with the wiring extracted by OpenRCX from the routed layout. OpenRCX reads the platform's one set of rules, so the wiring is nominal at both corners, where the sign-off tool's own timing of a block puts it about 11% above nominal at slow and below at fast.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack (ns) | 0.182 | 0.516 | setup_slack, at least 0: met |
| Hold slack (ns) | 0.300 | 0.126 | hold_slack, at least 0: met |
| Violations after detailed routing | 0 | | route_violations, at most 0: met |
| Decision to DAC pin (ns) | 1.471 | 0.624 | decision_path, 1.0 or less at slow (stretch): missed |

The worst setup slack at slow belongs to comp, which reaches its falling-edge registers 0.182 ns before their setup time, as the timing log prints in comp_slack_slow_ns. The DAC pins follow with 0.213 ns, which the bit-5 flip-flop leaves before the strobe less its 1.75 ns.

The same bench before the constraints timed comp from the strobe, at commit 4955edb, and with comp from the strobe and the earlier 1.7 ns budget, at commit c98054e, gave these figures.

| Figure | 4955edb | c98054e | 8865305 |
|---|---|---|---|
| Setup slack, slow and fast (ns) | 0.103, 0.501 | 0.103, 0.501 | 0.182, 0.516 |
| Hold slack, slow and fast (ns) | 0.301, 0.127 | 0.301, 0.127 | 0.300, 0.126 |
| comp's slack at slow (ns) | 0.577 | 0.234 | 0.182 |
| Decision to DAC pin at slow (ns) | 1.574 | 1.574 | 1.471 |

With the longer budget the repair after the clock tree drives the bit-5 flip-flop's fanout with a larger placement buffer and the pins with larger output buffers, so the decision path is shorter than before although nothing in the RTL changed.

The decision path starts at the clock pin, runs through the clock gate, the tree and the inverter of the falling-edge clock to the bit-5 flip-flop, dpcsn.lsb_match, and on through its mux to the worst DAC pin, dacn1.

| Cell | Delay at slow (ns) | Arrival (ns) |
|---|---|---|
| clk input, driven as by sg13g2_buf_4 | 0.014 | 0.014 |
| Clock gate root_gate.gate, sg13g2_lgcp_1 | 0.119 | 0.133 |
| Two tree buffers, sg13g2_buf_4 | 0.340 | 0.474 |
| Clock inverter, sg13g2_inv_1 | 0.063 | 0.536 |
| Bit-5 flip-flop, sg13g2_dfrbpq_2, clock to Q | 0.316 | 0.853 |
| Placement buffer, sg13g2_buf_8, fanout 8 | 0.144 | 0.996 |
| DAC select mux dpcsn.select.select[1].n_side, sg13g2_mux2_2 | 0.321 | 1.317 |
| Output buffer, sg13g2_buf_8, into 34 fF with its wire | 0.152 | 1.471 |

Between the flip-flop and the pin lie exactly the one mux of the RTL and the two buffers that the flow adds: the placement repair splits the flip-flop's fanout, and the port buffering drives the pin. The stretch row's 1 ns counts from the clock pin, and the clock alone takes 0.54 ns to reach the flip-flop, so the row is missed by the tree and not by the logic after the flip-flop.

The routed logic fills 61% of its core, and fillers take the rest of its rows. The whole bench took 4.8 CPU-minutes and 4.0 minutes of wall time on two threads, as `flow/bench.py` printed, on an 8-core Intel Xeon at 2.0 GHz (KVM) that other runs shared.

## DAC and preamp settling

Between a trial-bit update at F_k and the next strobe at R_(k+1) lie 2.5 ns, in which the logic must reach the DAC pin and the DAC and the preamp must settle to 0.1 LSB at the stage input. The settling fixture, `benches/review/settling.sp`, measures the analog share. It holds the drawn switch, the drawn CDAC, the preamp, the latch, the amplifier in reset, the bias and the back-end, from the forced-code fixture, and holds the latch's clock low, so no latch reset kicks back through the preamp. Its sources, `tests/cases/settling_sources.inc`, written by `benches/review/make_fixture_sources.py --settling`, sample ten levels and step the DAC through each level's search with 10 ns between updates. Each level lies 0.25 LSB from the threshold that one update reaches: the step to midscale when en rises, and the 8, 4, 2 and 1 LSB steps, each upwards (a bit kept and the next set) and downwards (a bit cleared and the next set, two drivers switching against each other).

`benches/review/settling_post.py` takes each node's final value 0.1 ns before the next update and refers its distance from it to the stage input. The top plates are referred through the attenuation fitted over every update, and the preamp's differential output through its own slope, fitted over the updates that end near balance, so the figures hold for any preamp. It then gives the time after the DAC pin's mid-swing from which each node stays within 0.1 LSB: for the top plates over every step, and for the preamp's output over the steps that end near balance, where the next decision is made.

`signoff sim benches/review/review.toml settling --corner CORNER --samples 0 -j 1` at commit 2ef17d8, with the cascoded preamp, gave these figures, with the switch and the CDAC extracted and every other block as schematic. The four runs, made side by side, took 302 to 348 s each on an 8-core Intel Xeon at 2.0 GHz under KVM. The same bench on the earlier preamp at commit aca6e35 gave 1.165, 1.719, 2.822 and 0.853 ns, so the DAC sets these times and the preamp barely moves them.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| DAC and preamp to 0.1 LSB, worst step (ns), `preamp_settling_ns` | 1.174 | 1.739 | 2.857 | 0.878 |
| Its step | 8 LSB down | 8 LSB down | 1 LSB down | en, midscale |
| Top plates to 0.1 LSB, worst step (ns), `top_settling_ns` | 1.114 | 1.588 | 2.682 | 0.804 |
| Top-plate attenuation | 0.655 | 0.666 | 0.705 | 0.625 |
| Preamp gain near balance | 7.87 | 7.20 | 6.84 | 8.53 |

At cold the 1 and 2 LSB steps settle slowest, with 0.14 LSB still left 2.5 ns after the 1 LSB step down and 0.09 LSB after the 1 LSB step up. The drivers of the small groups pull their plates down slowly there, and the drawn bottom plates of groups 5 and 6 carry 21 and 18 fF of wiring beside their 15 fF units (doc/cdac_layout.md). At cold the DAC and the preamp alone need more than the half cycle, so no logic delay meets the plan's 0.1 LSB there, and `signoff/pending` lists it. The threshold bench's residues stay within their row at cold, because the stage's redundancy takes the late decisions.

The SDC gives the DAC pins 1.75 ns before the strobe, from the slow corner, the slowest that the flow times. In the run of the Results the bit-5 flip-flop reaches the worst DAC pin 1.471 ns after the falling clock edge at the clock pin and the strobe reaches comp_clk 0.905 ns after the rising edge, so the DAC and the preamp have 1.93 ns at slow, 0.19 ns more than they need. The kit has no Liberty file at 0 C, so the flow cannot time the logic at cold.

The threshold bench's `strobe_kick_lsb` is the top plates' move from 0.1 ns before a strobe to 0.1 ns before the next update, while comp_clk is high. With ideal bridges on the logic's pins it was mostly the latch's kick back through the preamp, and read 0.134 LSB at typ, 0.038 at slow, 0.107 at cold and 0.122 at fast (the clean-clone CI run of commit 7450b6d, as `strobe_settling_lsb`), in no settling order. With the kit cells behind the bridges the strobe comes up to 0.5 ns after the clock edge, so the first sample can fall while the top plates still settle from the first DAC step, and the clean-clone CI run of commit 2ef17d8 gives 0.046, 0.398, 1.226 and 0.120 LSB (DR18 of the design review). It is no settling figure. The same bench of a copy with the DAC bits held back by 0.8 ns, `make review-dac-late`, gave these figures before the settling fixture, with the earlier SDC.

| Corner | CDAC | Held back (ns) | Top plates' move while the latch is strobed (LSB) | Largest residue (V) |
|---|---|---|---|---|
| slow | schematic | 0 | 0.045 | 0.374 |
| slow | schematic | 0.8 | 0.083 | 0.374 |
| cold | schematic | 0 | 0.114 | 0.375 |
| cold | schematic | 0.8 | 0.338 | 0.375 |
| slow | drawn | 0 | 0.038 | 0.388 |
| slow | drawn | 0.8 | 0.174 | 0.387 |
| cold | drawn | 0 | 0.107 | 0.389 |
| cold | drawn | 0.8 | 0.369 | 0.388 |

The rows held back by 0 come from clean-clone CI runs, on the schematic CDAC that of commit 5008d4b and on the drawn CDAC that of commit 7450b6d. The rows held back by 0.8 ns come from `make review-dac-late`, recorded at commit c18adf1 on the schematic CDAC and at commit f4be2f7 on the drawn CDAC. Every run keeps the residue within the threshold_range row with the DAC bits late.

## DPCSN against the conventional adder

`make flow-reference`, whose figures below were recorded at commit c18adf1, first runs the DPCSN's own Icarus bench, tb/dpcsn_tb.sv, on the adder with only the module's name changed, and it passes all 384 cases. It then synthesises `newdip_dpcsn` and `newdip_dpcsn_adder` alone through the same stock synthesis on the same cells, and OpenSTA times each synthesised netlist at slow with the 5% derate and the DAC pins' loads. The netlists have no tree and no wiring, so each path runs from the clock pin through the falling-edge clock's inverter to the bit-5 flip-flop and on to the worst bit of dac_code.

| Design | Decision to DAC at slow (ns) |
|---|---|
| DPCSN, `newdip_dpcsn` | 1.079 |
| Conventional adder, `newdip_dpcsn_adder` | 1.541 |
| Ratio, DPCSN to adder | 0.70 |

In the DPCSN the bit-5 flip-flop drives the DAC select's mux, and the mux drives the pin. In the adder a buffer and four gates follow the flip-flop, and the last drives the p side's load with a 0.37 ns slope. The reference forms its p side by inverting the sum, as a conventional design would.
