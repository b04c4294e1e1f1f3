# Newdip datasheet

Newdip is the 5-bit first stage of a 10-bit, 10 MS/s pipelined SAR ADC, a hard macro on IHP SG13G2. It samples a 1.0 Vppd differential input on the bottom plates of a binary cap_cmim CDAC through a bootstrapped switch, resolves 5 bits with a preamplified StrongARM comparator, adds a 1-LSB dither to the code after the last decision through the DPCSN, and hands the residue, amplified by 8, to a back-end that you provide. The back-end also estimates the residue gain from the dither and corrects it. The bit clock and the references come from your system.

## Block diagram

```
            vrefp vrefn vcm                                        vdd  vddd  vss
                 |                                                  |     |     |
 vinp --+--[bootstrapped switch]--[CDAC, 32 Cu a side]--+--[preamp]--[StrongARM]--+
 vinn --+        ^ sample              ^ dacp, dacn, term, en |                    | compp
                 |                     |                      |                    v
 clk ------------+---------------[SAR logic and DPCSN]<-------|--------------------+
 rst_n, pd, dither_en ---------->      |                      |
                                       +--> code1..5, code_new1..5, dither, valid, hold
                                                              |
                               resp, resn <--[residue amplifier, gain 8, SC CMFB]
                               [constant-gm bias with start-up and power-down] --> preamp, amplifier
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | Differential input, 1.0 Vppd about vcm |
| vrefp, vrefn, vcm | input | References (0.9 V and 0.4 V) and common mode (0.65 V) from the system |
| clk | input | Bit clock, 200 MHz, 20 cycles a conversion |
| rst_n | input | Asynchronous reset, active low; also resets the dither generator |
| pd | input | Power-down, active high, driven to vdd; stops the logic clock and opens every analog branch |
| dither_en | input | Dither on when high; with it low the dithered code equals the code |
| resp, resn | output | Residue, 8 (Vin - (code_new - 15.5) LSB), LSB = 31.25 mV |
| code1 to code5 | output | Code of the conversion, MSB first |
| code_new1 to code_new5 | output | Dithered code that the DAC applied |
| dither | output | High when the applied dither was +1 |
| valid | output | High from the third conversion after pd or rst_n is released |
| hold | output | Rises at R_19 of every conversion and falls at R_9; the back-end holds the residue on its rising edge |
| vdd, vddd, vss | supply | Analog supply, logic supply at the same voltage as vdd, ground |

The codes, dither and valid change at R_19, with the hold edge of the conversion that they describe. Clock your back-end's sampling switch from hold. The residue amplifier is sized for a back-end of up to 100 fF a side, and every figure here assumes that load. With 480 fF a side its differential phase margin at fast is below 60 degrees.

## Conversion

A conversion is 20 cycles of the 5 ns bit clock. R_k is the rising edge that starts cycle k and F_k the falling edge in its middle.

| Edge | Event |
|---|---|
| R_0 | sample rises: top plates to vcm, bottom plates track the input |
| R_3 | sample falls: the top-plate switches open and set the sampling instant, and the segments open later, 0.8 ns at typ and 1.3 ns at cold on the extracted switch (the corner table below) |
| F_3 | en rises and the DAC drivers apply code 16 |
| R_4 to R_8 | comp_clk strobes the comparator for the first half of each cycle |
| F_4 to F_7 | bits 1 to 4 are latched and the next trial bit is set |
| F_8 | bit 5 is latched, the dithered code and the half-LSB step reach the DAC, amp_rst falls |
| R_9 | amp rises and the summing-node switches close, hold falls |
| R_19 | hold rises and the back-end holds the residue; code, code_new, dither and valid change |
| F_19 | amp falls, amp_rst rises and en falls, so the drivers release the bottom plates before the next sample |

![Timing of one conversion](plots/conversion_timing.png)

The diagram shows one conversion of the RTL in Icarus for an input of +100 mV, drawn by `make doc/plots/conversion_timing.png` (`scripts/plot_timing.py` with `tb/timing_tb.sv`). The code settles at 19 and the dither takes it to 20. The RTL has no gate delays, so the edges fall exactly on the clock.

## Output coding

The comparator thresholds lie at (c - 16) LSB. After the last decision the DPCSN adds the dither d = +1 or -1 to the code c, so the DAC applies c_new = c + d, and the termination unit moves the DAC to the bin centre. The residue is 8 (Vin - (c_new - 15.5) LSB). At code 31 with d = +1 and at code 0 with d = -1 the dither turns inward, so c_new stays within 0 to 31. The residue then stays within 1.5 LSB of the stage input, which is 375 mV at the output.

You reconstruct the input as (c_new - 15.5) LSB + D / G, where D is the back-end's output and G the residue gain. Estimate G from the correlation of D with the dither over conversions with codes 1 to 30 only, because at the end codes the dither's sign depends on the input. With dither_en low, c_new equals c.

## Power-down and wake-up

While pd is high, the kit's clock gate sg13g2_lgcp_1 stops the logic clock at its root, and every register except the dither generator is held in reset. The sampling and DAC switches are off, the comparator and the amplifier are in reset, the bias generator opens its branches, and a minimum-length switch cuts every branch from vdd to vss. The dither generator keeps its state, so its sequence runs on across power-down.

When pd falls, the clock gate opens on the next low phase of clk, and the release passes a two-stage synchroniser. The third rising edge of clk after the release is R_0 of the first conversion. Conversions start at once, and valid rises at R_19 of the third conversion.

![Wake-up](plots/wake.png)

The held residue of each conversion after pd falls at the typical corner, against the residue that the known input and the applied dither sign call for at the gain fitted over the run, drawn by the wakeup bench in the CI run of the tables above. The valid output rises with the third conversion, whose hold edge comes 307.9 ns after pd falls at every corner. Residues are within 1% of their expected value from the conversion that valid flags. At cold the second conversion can lie outside 1%.

## Electrical characteristics

Every row holds at the four corners of the table below unless its conditions name fewer. The Source column says which netlists the figures come from.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 100 C | wcs |
| cold | ss | 1.08 V | 0 C | wcs |
| fast | ff | 1.32 V | 0 C | bcs |

<!-- Table generated by scripts/make_datasheet_table.py; do not edit by hand -->

Run: the clean-clone `.ci/run` of commit 2ef17d8, on an 8-core Intel Xeon at 2.0 GHz under KVM.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Worst | Source |
|---|---|---|---|---|---|---|---|---|
| Held-output SFDR at 4.9 MHz, full scale (transistors, extracted switch) | typ, slow, cold, fast | 96.16 | 100.3 | 107 | dB | 64 or more | cold | extracted switch and CDAC |
| Largest differential residue over 64 input levels, dither on (transistors) | typ, slow, cold, fast | 0.324 | 0.326 | 0.3275 | V | 0.5 or less | fast | schematic, switch and CDAC extracted |
| Comparator input offset sigma before trim (transistors, mismatch) | typ, sigma of 30 samples | 1.545 |  | 1.545 | mV | 4 or less |  | schematic |
| Power at 10 MS/s, analog and logic (transistors) | typ | 1.429 | 1.429 | 1.429 | mW | 4 or less |  | schematic, switch and CDAC extracted, logic as kit cells |
| Power-down current, analog and logic supplies and references (transistors) | fast, 100 C | 6.072 |  | 6.072 | uA | 10 or less |  | schematic, switch and CDAC extracted, logic as kit cells |
| Power-up to a residue within 1% of settled, clock running (transistors) | typ, slow, cold, fast | 307.9 | 307.9 | 307.9 | ns | 1000 or less | typ | schematic, switch and CDAC extracted |
| SNDR near Nyquist after dither calibration (model) | typ, slow, cold, fast | 59.03 | 59.59 | 59.84 | dB | 56 or more | slow | model, fixtures with the switch and CDAC extracted |
| Model against transistors, rms residue difference over 64 levels | typ, slow, cold, fast | 0.668 | 0.745 | 0.838 | mV | 3 or less | fast | schematic, switch and CDAC extracted |
| Worst input reconstruction error, 10-bit LSB (transistors, typical) | typ | 0.1544 | 0.1544 | 0.1544 | LSB | 1.0 or less |  | schematic, switch and CDAC extracted |
| Worst input reconstruction error, 10-bit LSB (transistors) | typ, slow, cold, fast | 0.1412 | 0.1544 | 0.1741 | LSB | 1.0 or less | fast | schematic, switch and CDAC extracted |
| Residue amplifier differential loop phase margin, amplification phase | typ, slow, cold, fast, back-end 100 fF a side | 66.31 | 71.72 | 79.96 | deg | 60 or more | fast | schematic |
| Residue amplifier common-mode loop phase margin, amplification phase | typ, slow, cold, fast, back-end 100 fF a side | 61.84 | 69.82 | 79.54 | deg | 45 or more | fast | schematic |
| Bias current within 1% of final after power-down is released, from zero current | typ, slow, cold, fast | 210.4 | 221.3 | 253.5 | ns | 300 or less | slow | schematic |
| DPCSN against code plus dither, 32 codes, both signs, end flips | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Unknown output bits after reset | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Worst setup slack of the routed logic, slow and fast corners | slow and fast Liberty, 5% derate | 0.182 | 0.182 | 0.182 | ns | 0 or more |  | routed logic, OpenSTA |
| Worst hold slack of the routed logic, slow and fast corners | slow and fast Liberty, 5% derate | 0.126 | 0.126 | 0.126 | ns | 0 or more |  | routed logic, OpenSTA |
| Violations left by detailed routing | slow and fast Liberty, 5% derate | 0 | 0 | 0 |  | 0 |  | routed logic, OpenSTA |
| SNDR near Nyquist after dither calibration (model) | typ, slow, cold, fast | 59.03 | 59.59 | 59.84 | dB | 59 or more (stretch) | slow | model, fixtures with the switch and CDAC extracted |
| Residue gain error before calibration, 50 ns amplification (transistors) | typ, slow, cold, fast | 3.326 | 3.911 | 4.357 | % | 3 or less (stretch) | fast | schematic, switch and CDAC extracted |
| Last decision to DAC driver, OpenSTA, slow corner | slow and fast Liberty, 5% derate | 1.471 | 1.471 | 1.471 | ns | 1.0 or less (stretch) |  | routed logic, OpenSTA |
| Codes of a behavioural comparator over 124 conversions, dither on and off | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Register or gated-clock changes while pd is high | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Dither sequence restarted or changed by a power-down | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| hold rising other than 19 cycles after sample, pd released at ten offsets in a period | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Conversions whose dither or dithered code differs from a reference generator written in the bench | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Conversions with dither +1, which a sign stuck at -1 would leave at zero | Icarus, no corner | 55 | 55 | 55 |  | 1 or more |  | RTL in Icarus |
| Conversions with dither -1, which a sign stuck at +1 would leave at zero | Icarus, no corner | 57 | 57 | 57 |  | 1 or more |  | RTL in Icarus |
| valid other than from the third conversion after release | Icarus, no corner | 0 | 0 | 0 |  | 0 |  | RTL in Icarus |
| Largest residue, levels 0.05 mV either side of the thresholds of codes 1, 16 and 31 and inside both ends, dither on (transistors) | typ, slow, cold, fast | 0.388 | 0.3896 | 0.3914 | V | 0.5 or less | fast | schematic, switch and CDAC extracted |
| Largest residue next to the thresholds and inside both ends, dither on, 10 mismatch samples (transistors) | typ, 10 mismatch samples | 0.391 |  | 0.4313 | V | 0.5 or less | typ | schematic, switch and CDAC extracted |
| Held-output SFDR at 4.9 MHz, full scale, 5 mismatch samples (transistors) | typ, 5 mismatch samples | 99.91 |  | 102.2 | dB | 64 or more | typ | extracted switch and CDAC |
| Preamplifier small-signal gain, biased from newdip_bias (transistors) | typ, slow, cold, fast | 7.089 | 7.911 | 8.613 |  | 5 or more | cold | schematic |
| Preamplifier output time constant with the latch as load (transistors) | typ, slow, cold, fast | 0.1003 | 0.1133 | 0.1271 | ns | 0.15 or less | slow | schematic |
| Largest gate-source, gate-drain or drain-source voltage in the bootstrapped switch, less vdd (transistors) | typ, slow, cold, fast | 0.071 | 0.0817 | 0.0841 | V | 0.1 or less | fast | extracted switch and CDAC |
| Residues flagged valid but outside 1% of settled (transistors) | typ, slow, cold, fast | 0 | 0 | 0 |  | 0 | typ | schematic, switch and CDAC extracted |

<!-- End of generated table -->

The same run gave these figures at each corner. The stage figures come from the schematic with the switch and the CDAC extracted, the sampler and overstress figures from the drawn switch and CDAC, and the comparator, loop and start-up figures from the schematic.

<!-- Corner table generated by scripts/make_corner_table.py; do not edit by hand -->

Run: the clean-clone `.ci/run` of commit 2ef17d8, on an 8-core Intel Xeon at 2.0 GHz under KVM.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| Held-output SFDR at 4.9 MHz (dB) | 100.34 | 97.33 | 96.16 | 106.98 |
| Segments opening after the top switches (ps) | 780 | 1235 | 1269 | 530 |
| Top switches' gate drive (V) | 1.111 | 1.005 | 1.004 | 1.214 |
| Switch device voltage above vdd (V) | 0.082 | 0.071 | 0.072 | 0.084 |
| Residue range over 64 levels (V) | 0.326 | 0.324 | 0.325 | 0.328 |
| Reconstruction error (10-bit LSB) | 0.154 | 0.141 | 0.141 | 0.174 |
| Residue gain error before calibration (%) | 3.91 | 3.33 | 3.55 | 4.36 |
| Model against transistors, rms (mV) | 0.745 | 0.668 | 0.668 | 0.838 |
| Residue range next to the thresholds (V) | 0.390 | 0.388 | 0.389 | 0.391 |
| Top-plate attenuation | 0.650 | 0.677 | 0.733 | 0.622 |
| Top plates' move while the latch is strobed (LSB) | 0.046 | 0.398 | 1.226 | 0.120 |
| SNDR after calibration, model (dB) | 59.59 | 59.03 | 59.84 | 59.50 |
| SNDR with the true gain, model (dB) | 59.59 | 59.03 | 59.84 | 59.50 |
| Gain estimate error, model (%) | 0.0036 | -0.0067 | -0.0098 | -0.0003 |
| Sampling noise, estimate from .noise (uV rms) | 161 | 177 | 142 | 171 |
| Amplifier noise at the input, estimate from .noise (uV rms) | 203 | 221 | 189 | 208 |
| Preamp gain | 7.91 | 7.12 | 7.09 | 8.61 |
| Preamp output time constant (ns) | 0.113 | 0.127 | 0.125 | 0.100 |
| Amplifier phase margin (deg) | 71.7 | 76.0 | 80.0 | 66.3 |
| Common-mode loop phase margin (deg) | 69.8 | 79.5 | 77.1 | 61.8 |
| Bias start-up (ns) | 221 | 253 | 225 | 210 |
| Wake time (ns) | 307.9 | 307.9 | 307.9 | 307.9 |

<!-- End of generated corner table -->

## Supply current

In the CI run of the tables above, at the typical corner and 10 MS/s, the stage draws 1.429 mW from its supplies and references, of which the analog supply vdd takes 1.017 mW and the logic supply vddd 0.406 mW. The power bench runs the logic as its synthesised kit cells at transistor level, starts from zero and averages over conversions 3 and 4, whose power differs by 0.04%. A negative current flows out of the stage into the source.

| Supply | Current at typ (uA) |
|---|---|
| vdd | 847.7 |
| vddd | 338.3 |
| vrefp | 7.8 |
| vrefn | -6.8 |
| vcm | 2.1 |

In power-down, with the clock running at the fast corner and 100 C, the stage draws 6.07 uA in the same run. Of that, 5.59 uA go into the logic, 0.35 uA into vdd and 0.13 uA into the references. Most of the logic's share is the leakage of its 50 flip-flops, since the clock gate stops the clock at its root. With the gate held open, the logic draws 547 uA (`make review-dr3`, recorded at commit f80e1d4 on the schematic CDAC). `doc/benches.md` describes both benches.

## Calibration and SNDR

The SNDR rows come from the stage model, `newdip/model.py`, whose parameters the `model` bench takes at each corner from fixture simulations of the drawn switch and CDAC and the schematic amplifier, comparator and bias. doc/model.md describes the model and its fixtures. The model calibrates the residue gain over 2^17 conversions as the section on output coding describes, then converts 4096 samples of a full-scale sine at 2007/4096 of fs, 4.90 MHz.

The model meets the 56 dB row at every corner with about 3 dB to spare, and the 59 dB stretch row by 0.03 dB at slow. Its noise is set by the residue amplifier, whose input-referred noise, estimated from `.noise` in the amplification configuration, is 189 to 221 uV rms, above the plan's 150 uV. The kT/C noise of the sampling network, with the preamp on the top plates as in the stage, is 142 to 177 uV rms. The largest held-output harmonic of the switch, the second at cold, lies 94.31 dB below the tone in the model bench's sampler fixture (`hd2_db` of `signoff sim signoff/newdip.toml model --corner cold --samples 0 -j 1` at commit 8865305). The gain estimate lies within 0.01% of the true gain, so the SNDR with the estimated gain equals that with the true gain to 0.01 dB. The table above gives both at each corner.

The stage bench converts the 64 levels on transistors and with the model at the same corner, with the same dither signs. The model makes the same code at every level, and its residues lie within 0.84 mV rms of the transistors'. The model's gain comes from a fixture on the drawn CDAC, whose units carry about 0.6 fF of coupling each outside the MIM, so the gain error before calibration is 3.3 to 4.4% and misses its 3% stretch row (doc/cdac_layout.md). Calibration removes it.

## Logic timing

The logic is routed in the kit's stock OpenROAD flow and timed by OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, as doc/flow.md describes. After the last decision the dithered code reaches each DAC pin from the bit-5 flip-flop through one kit mux, or for bit 5 one XOR or XNOR, and the flow's placement and port buffers. No adder lies on that path.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 0.182 | 0.516 |
| Worst hold slack (ns) | 0.300 | 0.126 |
| Clock pin to the worst DAC pin through the bit-5 flip-flop (ns) | 1.471 | 0.624 |
| Clock pin to the strobe at comp_clk (ns) | 0.905 | |

The slacks and the decision path at slow come from the flow bench of the CI run of the tables above, and the path at fast and the strobe's delay from `make flow` at commit 8865305 on the same RTL and constraints, which gave the same slacks (doc/flow.md). The constraints time comp from the strobe and give the DAC pins 1.75 ns before it.

The clock takes 0.54 ns to reach the bit-5 flip-flop at slow, so the 1 ns stretch row on the decision path is missed by 0.47 ns. The constraints give the DAC and the preamp 1.75 ns to settle before the strobe. With the latch's clock held low, the DAC and the preamp settle to 0.1 LSB 1.17 ns after the DAC pin's edge at typ, 1.74 ns at slow, 2.86 ns at cold and 0.88 ns at fast (`signoff sim benches/review/review.toml settling --corner CORNER --samples 0 -j 1` at commit 2ef17d8). At cold that is longer than the half cycle, so the plan's 0.1 LSB is not met there, while the residue stays within its range (doc/flow.md).

A conventional design that adds the dither to the code after the last decision, synthesised on the same cells, reaches its DAC bits 1.541 ns after the clock pin at slow, against 1.079 ns for the DPCSN, a ratio of 0.70 (`make flow-reference`, synthesised netlists without wiring, recorded at commit c18adf1).

## Curves

Each plot names the run that drew it.

![Reconstruction error against the input](plots/stage_error_typ.png)

The reconstruction error of the 64 levels at the typical corner, with the residue gain and offset fitted, drawn by the stage bench in the CI run of the tables above.

![Residue transfer](plots/first_run_transfer.png)

The held residues of the ten levels of `make stage` at the typical corner, run in a fresh clone of commit 2ef17d8, on the ideal transfer of their dithered codes at the fitted gain of 8.31.

![Model spectrum near Nyquist](plots/model_spectrum_typ.png)

The model's output after calibration at the typical corner, 4096 samples of a full-scale tone at 4.90 MHz, drawn by the model bench in the CI run of the tables above.

![Layout of the bootstrapped switch](plots/newdip_bootstrap_layout.png)

![Layout of the CDAC](plots/newdip_cdac_layout.png)

The layouts are drawn by `scripts/plot_layout.py` from the GDS that the committed Magic scripts write.
