* Newdip logic as its d_cosim model
* The model has no supply. The kit cells that synthesis places on the analog pins are
* simulated behind its bridges on vddd and vss, so vddd carries their current alone.

.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* The DAC bits can be held back against the other outputs, by dac_late_ns, to stand for the
* gate-level logic's longer path to the DAC pins. The benches leave it at 1 ps.
.param dac_late_ns = 0.001

.subckt newdip_logic clk rst_n pd dither_en comp sample comp_clk en
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term amp amp_rst hold
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid vddd vss

* Inputs
* Thresholds sit at half the supply. The bridges have no supply pin, so their levels
* follow the parameter vdd, which the benches also apply to vddd.
alogic_in [comp dither_en pd rst_n clk] [d_comp d_dither_en d_pd d_rst_n d_clk] newdip_input_bridge
.model newdip_input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* Model
* The wrapper's vectors are listed from their top bit down.
* The output delay stands for clock to output of the kit's flip-flops at the typical corner.
alogic [d_comp d_dither_en d_pd d_rst_n d_clk]
+ [d_valid d_dither d_code_new1 d_code_new2 d_code_new3 d_code_new4 d_code_new5
+  d_code1 d_code2 d_code3 d_code4 d_code5 d_hold d_amp_rst d_amp d_term
+  d_dacn1_early d_dacn2_early d_dacn3_early d_dacn4_early d_dacn5_early
+  d_dacp1_early d_dacp2_early d_dacp3_early d_dacp4_early d_dacp5_early
+  d_en d_comp_clk d_sample] newdip_cosim_model
.model newdip_cosim_model d_cosim simulation="$ROOT/build/cosim/newdip_cosim.so" delay=200p

* Hold the DAC bits back
adac_late_dacn1 d_dacn1_early d_dacn1 newdip_dac_late
adac_late_dacn2 d_dacn2_early d_dacn2 newdip_dac_late
adac_late_dacn3 d_dacn3_early d_dacn3 newdip_dac_late
adac_late_dacn4 d_dacn4_early d_dacn4 newdip_dac_late
adac_late_dacn5 d_dacn5_early d_dacn5 newdip_dac_late
adac_late_dacp1 d_dacp1_early d_dacp1 newdip_dac_late
adac_late_dacp2 d_dacp2_early d_dacp2 newdip_dac_late
adac_late_dacp3 d_dacp3_early d_dacp3 newdip_dac_late
adac_late_dacp4 d_dacp4_early d_dacp4 newdip_dac_late
adac_late_dacp5 d_dacp5_early d_dacp5 newdip_dac_late
.model newdip_dac_late d_buffer(rise_delay={dac_late_ns*1n} fall_delay={dac_late_ns*1n})

* Outputs to the back-end
alogic_out [d_valid d_dither d_code_new1 d_code_new2 d_code_new3 d_code_new4 d_code_new5
+ d_code1 d_code2 d_code3 d_code4 d_code5]
+ [valid dither code_new1 code_new2 code_new3 code_new4 code_new5
+ code1 code2 code3 code4 code5] newdip_output_bridge
.model newdip_output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Outputs to the analog blocks, each through the cell that drives its pin
* Pins whose cell inverts take the complement from their bridge.
alogic_drive [d_dacn1 d_dacn2 d_dacn3 d_dacn4 d_dacn5 d_dacp1 d_dacp2 d_dacp3 d_dacp4 d_dacp5
+ d_amp d_term d_en d_sample]
+ [dacn1_bridge dacn2_bridge dacn3_bridge dacn4_bridge dacn5_bridge
+ dacp1_bridge dacp2_bridge dacp3_bridge dacp4_bridge dacp5_bridge
+ amp_bridge term_bridge en_bridge sample_bridge] newdip_output_bridge
alogic_drive_inverted [d_hold d_amp_rst d_comp_clk] [hold_bridge amp_rst_bridge comp_clk_bridge]
+ newdip_inverted_bridge
.model newdip_inverted_bridge dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

* DAC bits 1 to 4 through a mux, passed on its select
xdrive_dacn1 dacn1 vss vddd dacn1_bridge vddd vss sg13g2_mux2_1
xdrive_dacn2 dacn2 vss vddd dacn2_bridge vddd vss sg13g2_mux2_1
xdrive_dacn3 dacn3 vss vddd dacn3_bridge vddd vss sg13g2_mux2_1
xdrive_dacn4 dacn4 vss vddd dacn4_bridge vddd vss sg13g2_mux2_1
xdrive_dacp1 dacp1 vss vddd dacp1_bridge vddd vss sg13g2_mux2_1
xdrive_dacp2 dacp2 vss vddd dacp2_bridge vddd vss sg13g2_mux2_1
xdrive_dacp3 dacp3 vss vddd dacp3_bridge vddd vss sg13g2_mux2_1
xdrive_dacp4 dacp4 vss vddd dacp4_bridge vddd vss sg13g2_mux2_1

* DAC bit 5 through an XOR on the n side and an XNOR on the p side
xdrive_dacn5 dacn5 dacn5_bridge vss vddd vss sg13g2_xor2_1
xdrive_dacp5 dacp5 dacp5_bridge vddd vddd vss sg13g2_xnor2_1

* Phases from flip-flops through their output stage
* A flip-flop cannot pass its input, so the two inverters of the kit flip-flop's output
* stage stand in for it. They have the devices of sg13g2_inv_1.
xdrive_sample_first sample_stage sample_bridge vddd vss sg13g2_inv_1
xdrive_sample sample sample_stage vddd vss sg13g2_inv_1
xdrive_en_first en_stage en_bridge vddd vss sg13g2_inv_1
xdrive_en en en_stage vddd vss sg13g2_inv_1
xdrive_term_first term_stage term_bridge vddd vss sg13g2_inv_1
xdrive_term term term_stage vddd vss sg13g2_inv_1

* Phases from gates
xdrive_amp amp vddd amp_bridge vddd vss sg13g2_and2_1
xdrive_amp_rst amp_rst amp_rst_bridge vddd vss sg13g2_inv_1
xdrive_hold hold hold_bridge vddd vss sg13g2_inv_1
xdrive_comp_clk comp_clk comp_clk_bridge vss vddd vss sg13g2_nor2_1

* Load the comparator's output with the five cell inputs that it drives
xload_comp1 comp_load1 comp vddd vss vddd vss sg13g2_a21oi_1
xload_comp2 comp_load2 comp vddd vss vddd vss sg13g2_a21oi_1
xload_comp3 comp_load3 comp vddd vss vddd vss sg13g2_a21oi_1
xload_comp4 comp_load4 comp vss vss vddd vss sg13g2_nor3_1
xload_comp5 comp_load5 vss comp vddd vss sg13g2_xnor2_1

.ends newdip_logic
