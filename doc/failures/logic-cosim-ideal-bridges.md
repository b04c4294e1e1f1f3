# Ideal bridges on the analog pins

## What was seen

In the stage, threshold and wake-up benches, and the review benches that hold the d_cosim logic, the model's dac_bridges drove sample, en, comp_clk, amp, amp_rst, term, hold and the ten DAC driver gates with no output impedance and 50 ps edges, and compp fed only an adc_bridge, which has no input capacitance. The DAC drivers, the switch's control and the amplifier's switches therefore saw edges that no kit cell makes, and the comparator's output saw no load.

## Fix

`spice/newdip_logic_cosim.spice` puts the kit cell that synthesis places on each pin between the bridge and the pin, at transistor level from the kit's SPICE netlist, on vddd and vss. The cells are those of `build/synth/newdip_sar.v`.

| Pin | Cell in the synthesised logic | Cell behind the bridge |
|---|---|---|
| dacn1 to dacn4, dacp1 to dacp4 | sg13g2_mux2_1 | sg13g2_mux2_1, A0 at vss and A1 at vddd, so the bridge drives the select |
| dacn5 | sg13g2_xor2_1 | sg13g2_xor2_1, B at vss |
| dacp5 | sg13g2_xnor2_1 | sg13g2_xnor2_1, B at vddd |
| amp | sg13g2_and2_1 | sg13g2_and2_1, A at vddd |
| comp_clk | sg13g2_nor2_1 | sg13g2_nor2_1, B at vss, from an inverting bridge |
| amp_rst, hold | sg13g2_inv_1 | sg13g2_inv_1, from an inverting bridge |
| sample, en, term | sg13g2_dfrbpq_1 | two sg13g2_inv_1 in series |

A flip-flop cannot pass its input, so sample, en and term get the flip-flop's output stage, which is two inverters with the devices of sg13g2_inv_1. compp carries the five cell inputs that it drives in the synthesised logic, A1 of three sg13g2_a21oi_1, A of an sg13g2_nor3_1 and B of an sg13g2_xnor2_1, each with its other inputs tied so that its output follows compp. The model's outputs, their 200 ps delay and the DAC delay buffers are unchanged, so each pin now comes one cell delay later than before. vddd carries the current of these cells and nothing else of the logic.

## Cost and effect

| Bench at typ | CPU before (s) | After (s) |
|---|---|---|
| stage, 68 conversions | 1101 | 1759 |
| thresholds | 187 | 206 |
| wakeup | 343 | 591 |

At typ the stage bench's figures moved little. error_lsb went from 0.1604 to 0.1559 LSB, residue_max_v stayed 0.3259 V, gain_error_pct went from 3.867 to 3.889%, hold_step_mv stayed 0.010 mV and model_rms_mv went from 0.757 to 0.736 mV. In the threshold bench the MSB drivers' 63% times from their gate's mid-swing went from 0.180 to 0.280 ns falling and from 0.469 to 0.517 ns rising, and strobe_settling_lsb from 0.134 to 0.168 LSB, while residue_max_v stayed 0.3896 V.

## Source of the figures

The figures come from `signoff sim signoff/newdip.toml BENCH --corner typ --samples 0 -j 1` for the stage, thresholds and wakeup benches, at commit 4955edb before the change and at commit 9c21ad1 after it (b6b6b73 for the threshold bench, with the same circuits and decks), with the drawn switch and CDAC extracted and every other block and the kit cells as schematic. The CPU times come from the run folders, the stage's from its `cpu_stage_s`, the threshold bench's from its rusage and the wake-up bench's from its deck and log, on this 8-core Intel Xeon at 2.0 GHz under KVM, shared with other runs.
