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
| pd | input | Power-down, active high; stops the logic clock and opens every analog branch |
| dither_en | input | Dither on when high; with it low the dithered code equals the code |
| resp, resn | output | Residue, 8 (Vin - (code_new - 15.5) LSB), LSB = 31.25 mV |
| code1 to code5 | output | Code of the conversion, MSB first |
| code_new1 to code_new5 | output | Dithered code that the DAC applied |
| dither | output | High when the applied dither was +1 |
| valid | output | High from the third conversion after pd or rst_n is released |
| hold | output | Rises at R_19 of every conversion and falls at R_9; the back-end holds the residue on its rising edge |
| vdd, vddd, vss | supply | Analog supply, logic supply, ground |

The codes, dither and valid change at R_19, with the hold edge of the conversion that they describe. Clock your back-end's sampling switch from hold.

## Conversion

A conversion is 20 cycles of the 5 ns bit clock. R_k is the rising edge that starts cycle k and F_k the falling edge in its middle.

| Edge | Event |
|---|---|
| R_0 | sample rises: top plates to vcm, bottom plates track the input |
| R_3 | sample falls: the top-plate switches open and set the sampling instant, and the segments open later, 0.7 ns at typ and 1.2 ns at cold on the extracted switch |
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

The held residue of each conversion after pd falls at the typical corner, against its settled value, drawn by the wakeup bench in the CI run of the tables above. The valid output rises with the third conversion, whose hold edge comes 307.9 ns after pd falls at every corner, and every residue from the second conversion on lies within 1% of its settled value.

## Electrical characteristics

Every row holds at the four corners of the table below unless its conditions name fewer. The Source column says which netlists the figures come from.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 100 C | wcs |
| cold | ss | 1.08 V | 0 C | wcs |
| fast | ff | 1.32 V | 0 C | bcs |

<!-- Table generated by scripts/make_datasheet_table.py; do not edit by hand -->
<!-- End of generated table -->

The same run gave these figures at each corner. The stage figures come from the schematic with the switch and the CDAC extracted, the sampler and overstress figures from the drawn switch and CDAC, and the comparator, loop and start-up figures from the schematic.

<!-- Corner table generated by scripts/make_corner_table.py; do not edit by hand -->
<!-- End of generated corner table -->

## Supply current

At the typical corner and 10 MS/s the stage draws 1.43 mW from its supplies and references, of which the analog supply vdd takes 1.02 mW and the logic supply vddd 0.41 mW. The power bench runs the logic as its synthesised kit cells at transistor level, starts from zero and averages over conversions 3 and 4, whose power differs by 0.07%.

| Supply | Current at typ (uA) |
|---|---|
| vdd | 848.4 |
| vddd | 338.6 |
| vrefp | 7.3 |
| vrefn | -6.3 |
| vcm | 5.1 |

In power-down, with the clock running at the fast corner and 100 C, the stage draws 6.11 uA: 5.58 uA into the logic, 0.40 uA into vdd and 0.12 uA into the references. Most of the logic's share is the leakage of its 50 flip-flops, since the clock gate stops the clock at its root. With the gate held open, the logic draws 547 uA (`make review-dr3`).

## Calibration and SNDR

The SNDR rows come from the stage model, `newdip/model.py`, whose parameters the `model` bench takes at each corner from fixture simulations of the drawn switch and CDAC and the schematic amplifier, comparator and bias. doc/model.md describes the model and its fixtures. The model calibrates the residue gain over 2^17 conversions as the section on output coding describes, then converts 4096 samples of a full-scale sine at 2007/4096 of fs, 4.90 MHz.

The model meets the 56 dB row at every corner with about 3 dB to spare. Its noise is set by the residue amplifier, whose input-referred noise, estimated from `.noise` in the amplification configuration, is 207 to 239 uV rms, above the plan's 150 uV. The kT/C noise of the sampling network is 125 to 147 uV rms. The held-output harmonics of the switch lie more than 95 dB below the tone, and the gain estimate lies within 0.013% of the true gain, so the SNDR with the estimated gain equals that with the true gain to 0.01 dB. The table above gives both at each corner.

The stage bench converts the 64 levels on transistors and with the model at the same corner, with the same dither signs. The model makes the same code at every level, and its residues lie within 0.85 mV rms of the transistors'. The model's gain comes from a fixture on the drawn CDAC, whose units carry about 0.6 fF of coupling each outside the MIM, so the residue gain is 8.25 to 8.33 and the gain error before calibration misses its 3% stretch row (doc/cdac_layout.md). Calibration removes it.

## Logic timing

The logic is routed in the kit's stock OpenROAD flow and timed by OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, as doc/flow.md describes. After the last decision the dithered code reaches each DAC pin from the bit-5 flip-flop through one kit mux, or for bit 5 one XOR or XNOR, and the flow's placement and port buffers. No adder lies on that path.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 0.103 | 0.501 |
| Worst hold slack (ns) | 0.301 | 0.127 |
| Clock pin to the worst DAC pin through the bit-5 flip-flop (ns) | 1.574 | 0.667 |
| Clock pin to the strobe at comp_clk (ns) | 0.849 | |

The clock takes 0.53 ns to reach the bit-5 flip-flop at slow, so the 1 ns stretch row on the decision path is missed by 0.57 ns. The constraints give the DAC and the preamp 1.7 ns to settle before the strobe, which the threshold bench at slow shows to leave 0.083 LSB at the strobe with the DAC bits 0.8 ns late. At cold the same delay leaves 0.338 LSB, and the residue still stays within its range (doc/flow.md).

A conventional design that adds the dither to the code after the last decision, synthesised on the same cells, reaches its DAC bits 1.541 ns after the clock pin at slow, against 1.079 ns for the DPCSN, a ratio of 0.70 (`make flow-reference`, synthesised netlists without wiring).

## Curves

Each plot names the run that drew it.

![Reconstruction error against the input](plots/stage_error_typ.png)

The reconstruction error of the 64 levels at the typical corner, with the residue gain and offset fitted, drawn by the stage bench in the CI run of the tables above.

![Residue transfer](plots/first_run_transfer.png)

The held residues of the ten levels of `make stage` at the typical corner, on the ideal transfer of their dithered codes.

![Model spectrum near Nyquist](plots/model_spectrum_typ.png)

The model's output after calibration at the typical corner, 4096 samples of a full-scale tone at 4.90 MHz, drawn by the model bench in the CI run of the tables above.

![Layout of the bootstrapped switch](plots/newdip_bootstrap_layout.png)

![Layout of the CDAC](plots/newdip_cdac_layout.png)

The layouts are drawn by `scripts/plot_layout.py` from the GDS that the committed Magic scripts write.
