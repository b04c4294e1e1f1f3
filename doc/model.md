# Stage model

`newdip/model.py` converts a record sample by sample the way the stage does, with parameters that the model bench takes from fixture simulations at the same corner. It gives the SNDR after dither calibration, which no transistor bench can reach in a CI run, and the stage bench holds it against the transistors over the 64 levels.

## What the model holds

A conversion passes through these steps, each a function of `newdip/model.py`.

| Step | Model |
|---|---|
| Sample | The input plus the switch's held harmonics 2 to 7, each a Chebyshev term that gives the measured amplitude at full scale, plus Gaussian kT/C noise |
| Search | Five decisions against thresholds at (c - 16) LSB, shifted by the comparator's offset referred to the stage input |
| Dither | The sign of a 15-bit LFSR, x^15 + x^14 + 1 from the RTL's seed 0x4A5B, added to the code and turned inward at codes 0 and 31 |
| Amplify | G (v - (c_new - 15.5) LSB) plus the output offset, with G the static gain times 1 - exp(-50 ns / tau), and the amplifier's noise added at its input |
| Back-end | An ideal 7-bit quantizer over +-0.5 V that clips at both ends and returns the centre of its step |
| Calibrate | G_est from the correlation of the back-end's output with the applied step, over codes 1 to 30 of a separate run of 2^17 conversions |
| Correct | (c_new - 15.5) LSB + D_be / G_est |

Reset loads the seed and the generator advances before every sample, so the first conversion after reset takes the sign of the seed advanced once, as in the RTL. The stage benches pulse rst_n low after the start so that the d_cosim model sees the reset, and the stage bench checks every one of its 68 signs against this sequence. `tests/test_lfsr_signs.py` compares 300 signs with an Icarus run of the RTL.

The SNDR comes from 4096 samples of a full-scale sine at 2007/4096 of fs, taken after the calibration run, with a coherent spectrum and no window. Every noise draw has a fixed seed. The model also reports the SNDR with the true gain in place of G_est and the error of G_est, which DR13 asks for. A whole figure takes under a second.

## Where each parameter comes from

`benches/model_bench.py` is the command of the `model` bench. It simulates five fixtures through the corner's header and cells, prints every parameter it takes, and then runs the model. The switch and the CDAC are drawn, each with its extracted capacitance, and every other block is its schematic.

| Parameter | Fixture | How |
|---|---|---|
| Gain at 50 ns, output offset | Amplifier | Forced codes on the real switch, CDAC, preamp, latch in reset, amplifier, bias and back-end. Eight conversions, three to settle from power-on and then remainders of -1.5, -0.75, 0, 0.75 and 1.5 LSB, each on its own code. The five held residues are fitted with a line. |
| Settling time constant | Amplifier | The last conversion amplifies for 150 ns. A log-linear fit of its approach to the final value, between 30% and 1% of the step and before the back-end's hold, gives tau. The static gain is the gain at 50 ns over 1 - exp(-50 ns / tau). |
| Top-plate attenuation | Amplifier | The top plates' difference just before R_9 against the remainder. It only refers the comparator's offset to the stage input. |
| Held harmonics 2 to 7 | Sampler | The sampler bench's switch, CDAC and top-plate load with reltol 1e-4 and a 250 ps step, two settling conversions and 17 held samples of a 4.71 MHz full-scale sine. |
| kT/C noise | Sampler noise | `.noise` of the switch in track, with each boost capacitor held at the voltage the sampler fixture printed late in its last track phase, and the top plates loaded as in the stage: the preamp biased from newdip_bias with its latch in reset, and the amplifier in reset behind its open summing-node switches. The top switches' currents are integrated on 1 pF, which gives the charge that the top plates keep when the switches open. Its output noise over its gain at 1 kHz is the input-referred kT/C. |
| Amplifier noise | Amplifier noise | `.noise` of the amplifier in amplification with the CDAC, preamp, latch and back-end capacitors. Noiseless 1 Gohm ties close both loops at DC. The output noise from 1 kHz to 10 GHz, over the gain at 50 ns, is input-referred. |
| Comparator offset | Comparator | Preamp and latch on the comparator bench's top-plate source, ramps of 0.1 mV a strobe up and down over +-2 mV, without mismatch. |

The sampler record is short for its cost. 8 cycles in 17 samples put every harmonic from 2 to 7 in a bin of its own, clear of the tone and of DC, and 4.71 MHz lies within 4% of the model's tone at 4.90 MHz. At slow the 17-sample record gave harmonics 2 to 5 within 0.4 dB and 6 and 7 within 2.6 dB of the 25-sample record at 4.8 MHz that the fixture first used (-95.75 against -96.12 dBc for the third, the largest), the same SNDR to 0.02 dB (59.08 against 59.10 dB), and took 47.5 s in place of 66.3 s on an 8-core Intel Xeon at 2.0 GHz (KVM), with `signoff sim signoff/newdip.toml model --corner slow --samples 0 -j 1` at the parent of commit 514f057 and at that commit, which made the change. ngspice has no periodic noise analysis, so both noise figures are estimates from `.noise` at an operating point of the phase, not the noise of the clocked circuit. Both fixtures leave KLU for the Sparse solver, since KLU breaks `.noise`. The kit's poly resistors make their kT/C noise in `.noise` on this machine.

The model leaves out mismatch, since the sndr row is judged without it. Its CDAC units are exact and its comparator offset is the systematic one alone. It also leaves out the comparator's noise, the amplifier's nonlinearity and slewing, and the back-end's own noise, since the back-end is ideal.

## Figures at each corner

Each column comes from `signoff sim signoff/newdip.toml model --corner CORNER --samples 0 -j 1`, recorded at commit e54df8e, with the drawn switch and CDAC, each with its extracted capacitance, and every other block as schematic. The sampler fixture then took 25 samples. With the CDAC as schematic the same bench, recorded at commit 7bfeae1, gave 59.31, 59.04, 59.66 and 59.15 dB, with gains at 50 ns of 7.991, 7.967, 7.986 and 7.990.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| SNDR after calibration (dB), `sndr_db` | 59.52 | 59.10 | 59.83 | 59.46 |
| SNDR with the true gain (dB) | 59.52 | 59.10 | 59.83 | 59.45 |
| Gain estimate error (%) | 0.0088 | 0.0126 | 0.0117 | 0.0074 |
| Gain at 50 ns | 8.3012 | 8.2467 | 8.2671 | 8.3340 |
| Gain after 150 ns | 8.2986 | 8.2434 | 8.2702 | 8.3313 |
| Settling time constant (ns) | 3.77 | 5.83 | 6.66 | 2.26 |
| Output offset (mV) | 0.051 | 0.023 | 0.026 | 0.074 |
| Largest held harmonic (dBc) | -100.2 | -96.1 | -97.2 | -104.3 |
| kT/C noise (uV rms) | 137.3 | 146.9 | 125.2 | 137.4 |
| Amplifier noise (uV rms) | 224.1 | 238.8 | 207.4 | 233.0 |
| Comparator offset (mV, preamp input) | 0.0000 | 0.0000 | 0.0000 | 0.0002 |

Every corner meets the 56 dB row and the 59 dB stretch row, slow by 0.10 dB. The gain after 150 ns lies a little below the gain at 50 ns at typ, slow and fast, which a first-order model cannot hold, so the model takes the measured gain at 50 ns and the fitted tau. With the comparator offset at nominal the ramps change their decision at the same 0.1 mV step both ways, so that offset is below the ramp's resolution.

The amplifier's input-referred noise is 207 to 239 uV against the plan's budget of 150 uV, and larger than the kT/C. With the kT/C and the 282 uV of 10-bit quantization it sets the SNDR near 59 dB. The 56 dB row keeps 3 dB of margin, and the stretch row is met only just at slow.

The datasheet gives the model's present figures and its agreement with the transistors at all four corners from the clean-clone CI run of commit 2ef17d8, with the drawn CDAC, the sampler fixture's 17 samples, the sampling-noise fixture loaded by the preamp and the cascoded preamp: an SNDR of 59.03 to 59.84 dB, an agreement of 0.668 to 0.838 mV rms, a kT/C estimate of 142 to 177 uV and an amplifier noise of 189 to 221 uV. The preamp's load raised the kT/C estimate from the table's figures to 153 to 188 uV with the earlier preamp (DR16 of the design review), and the cascoded preamp, whose input capacitance is about half the earlier one's, took back part of that rise, so the stretch row holds at slow by 0.03 dB.

## Agreement with the transistors

`benches/stage_bench.py` is the command of the `stage` bench. It runs the 64-level deck of `benches/stage.sp` with the d_cosim logic, prints every figure that `benches/stage_post.py` prints and draws `stage_error.png`, then runs the amplifier fixture at the same corner. The model then converts the same input levels with the same dither signs, noise off since the transient has none, and makes its own codes. `model_rms_mv` is the rms difference of the two residues over the 64 levels, and the bench also prints the worst difference, the number of codes that differ and the number of dither signs that differ from the transistor run's applied step where no end flip can hide it. The bench fails if any sign differs.

Each column comes from `signoff sim signoff/newdip.toml stage --corner CORNER --samples 0 -j 1`, recorded at commit 7bfeae1 before the CDAC was drawn, with the extracted switch and every other block as schematic.

| Figure | typ | slow | cold | fast |
|---|---|---|---|---|
| Model against transistors, rms (mV), `model_rms_mv` | 0.047 | 0.080 | 0.049 | 0.146 |
| Largest difference (mV) | 0.101 | 0.153 | 0.105 | 0.277 |
| Codes that differ | 0 | 0 | 0 | 0 |
| Dither signs that differ | 0 | 0 | 0 | 0 |
| Residue range (V) | 0.3122 | 0.3114 | 0.3121 | 0.3124 |
| Reconstruction error (LSB) | 0.0083 | 0.0162 | 0.0122 | 0.0197 |
| Residue gain error (%) | 0.099 | 0.390 | 0.167 | 0.076 |
| Hold step (mV) | 0.007 | 0.013 | 0.023 | 0.005 |
| First code 31 (mV) | 476.56 | 476.56 | 476.56 | 476.56 |

The model meets the 3 mV row at every corner with more than 20 times margin, and it makes the transistors' codes at all 64 levels. The largest difference, 0.28 mV at fast, is 0.035 mV referred to the input, of the same order as the transistors' own reconstruction error in the table.

With the drawn CDAC, `signoff sim signoff/newdip.toml stage --corner CORNER --samples 0 -j 1` gave these figures at typ and slow, recorded at commit 1284531. The residue gain error misses the 3% stretch row at both, as `doc/cdac_layout.md` describes.

| Figure | typ | slow |
|---|---|---|
| `model_rms_mv` (mV) | 0.757 | 0.701 |
| Largest difference (mV) | 1.661 | 1.543 |
| Codes that differ | 0 | 0 |
| Residue gain error (%) | 3.867 | 3.193 |
| Reconstruction error (LSB) | 0.160 | 0.157 |

The reconstruction error remains after a fitted gain and offset, and the model, which has no CDAC weight errors, cannot follow it.

## Cost

Each fixture is a single-thread ngspice run. The fixture times, in CPU seconds, are those that the model and stage benches printed in their runs recorded at commit 7bfeae1, on an 8-core Intel Xeon at 2.0 GHz (KVM). A whole bench's time is the user and system time of its `signoff sim`, measured with `/usr/bin/time`.

| Run | typ | slow | cold | fast |
|---|---|---|---|---|
| Amplifier fixture | 35.8 | 35.1 | 39.1 | 35.6 |
| Sampler fixture | 64.2 | 64.4 | 62.9 | 62.9 |
| Sampler noise fixture | 1.2 | 1.6 | 1.9 | 1.3 |
| Amplifier noise fixture | 0.6 | 0.7 | 0.6 | 0.7 |
| Comparator fixture | 8.3 | 8.0 | 8.3 | 9.2 |
| Whole model bench | 112.8 | 112.3 | 115.0 | 112.2 |
| Stage deck | 466.1 | 440.7 | 456.6 | 447.7 |
| Amplifier fixture in the stage bench | 36.8 | 31.7 | 36.9 | 33.8 |
| Whole stage bench | 506.7 | 475.5 | 496.4 | 484.3 |

The model bench costs about 1.9 CPU-minutes a corner, 7.5 for the four corners, and as much again when the planted fault reruns it. The sampler fixture is more than half of it. The stage bench adds the amplifier fixture, 32 to 37 s a corner. Earlier runs of the same benches on this machine took up to 133 s for the model bench and 48 s for the amplifier fixture, so the times move by some 15% with the machine's load. The model bench with the drawn CDAC took 115 to 118 s a corner in the runs recorded at commit e54df8e. At that commit the README put CI at about 167 CPU-minutes once the power benches run the logic as kit cells, before the model. The model bench, its planted fault and the stage bench's fixture add about 17 CPU-minutes to that, to about 184, which is over the 180-minute budget. doc/ci_cost.md gives the whole run of a later commit with its machine.

## Tests

`tests/test_model.py` runs the model alone.

| Test | What it checks |
|---|---|
| Ideal gain estimate (DR5) | G = 8, no noise, the 2007/4096 sine at 0 and -0.5 dBFS: G_est within 0.2% of 8 and the SNDR within 0.4 dB of the ideal 61.96 dB less the backoff |
| End codes | Letting codes 0 and 31 into the correlation biases G_est by more than 1% at full scale |
| Estimated and true gain (DR13) | With noise and harmonics near the measured ones, G_est within 0.2% and the two SNDR figures within 0.2 dB |
| Uncalibrated gain | A gain 1% off the nominal 8 costs more than 1 dB of SNDR without calibration |
| Dither | The inward flip at codes 0 and 31, and the LFSR's seed and period |
| Record | The model with the recorded fixture parameters gives the recorded codes and stays within 3 mV of the recorded residues |
| Wrong parameter | With its gain doubled or halved the model misses the record by more than 3 mV |

The record, `tests/cases/stage_residues_typ.txt`, holds the 64 measured conversions of the typical stage run above and its amplifier fixture's parameters. `scripts/make_residue_record.py` wrote it, and `make residue-record` runs the stage bench and writes it again.

## Planted fault

`tests/faults/resamp_feedback_two_units.patch` builds each feedback capacitor Cf of `newdip_resamp` from two units of Cu in place of four. The residue gain becomes 16, and the dithered residue, up to 1.5 LSB, reaches 0.75 V against the back-end's +-0.5 V. On a copy of the project with the patch applied and `make -s netlist` run, `signoff sim signoff/newdip.toml model --corner CORNER --samples 0 -j 1` gave these figures, against the 56 dB row, recorded at commit 7bfeae1 on the schematic CDAC.

| Figure | typ | slow |
|---|---|---|
| Gain at 50 ns | 15.900 | 15.210 |
| SNDR after calibration (dB) | 36.88 | 37.80 |
