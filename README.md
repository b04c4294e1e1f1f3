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

## Results

RESULTS_TABLE

Rows that are not met, and the parts that are not built yet, are listed in `signoff/pending` with their reasons.

## Sign-off

The project needs `signoff`, the installed sign-off command, which judges every bench and check against the locked limits in `signoff/newdip.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog and Python 3 with numpy, scipy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make stage` | Runs the stage bench at the typical corner and prints its figures |
| `make check` | Builds the netlists, the d_cosim model and the stage levels, and runs the pytest cases and the logic benches |
| `make bench BENCH=loop CORNER=slow` | Runs one bench at one corner |
| `make signoff` | Runs `signoff run` on every configuration in `signoff/` |

CI (`.ci/run`) runs `make check`, then `signoff run` on every configuration, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | The six leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | The hand-written top level `newdip_stage` |
| `rtl/` | The logic in SystemVerilog and the d_cosim wrapper |
| `tb/` | Self-checking Icarus benches of the logic |
| `benches/` | ngspice benches and their post scripts |
| `newdip/` | Measurement code in Python |
| `tests/` | pytest cases, bench inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The signoff configuration, the locked limits and the pending list |
| `doc/` | The design review and notes on design failures |
