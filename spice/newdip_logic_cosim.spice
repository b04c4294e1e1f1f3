* Newdip logic as its d_cosim model
* The model has no supply, so vddd and vss are left unconnected and vddd draws no current.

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

* Outputs
alogic_out [d_valid d_dither d_code_new1 d_code_new2 d_code_new3 d_code_new4 d_code_new5
+ d_code1 d_code2 d_code3 d_code4 d_code5 d_hold d_amp_rst d_amp d_term
+ d_dacn1 d_dacn2 d_dacn3 d_dacn4 d_dacn5 d_dacp1 d_dacp2 d_dacp3 d_dacp4 d_dacp5
+ d_en d_comp_clk d_sample]
+ [valid dither code_new1 code_new2 code_new3 code_new4 code_new5
+ code1 code2 code3 code4 code5 hold amp_rst amp term
+ dacn1 dacn2 dacn3 dacn4 dacn5 dacp1 dacp2 dacp3 dacp4 dacp5
+ en comp_clk sample] newdip_output_bridge
.model newdip_output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.ends newdip_logic
