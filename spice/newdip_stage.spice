* Newdip stage top level

.subckt newdip_stage vinp vinn vrefp vrefn vcm clk rst_n pd dither_en resp resn
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid hold vdd vddd vss

* Sampling network
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn vcm sample vdd vss newdip_bootstrap

xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en vrefp vrefn vss newdip_cdac

* Comparator
* The preamp takes topn on its inp, so a high decision means the input lies above the threshold.
xpreamp topn topp prep pren vbp pd vdd vss newdip_preamp
xlatch prep pren comp_clk compp compn vdd vss newdip_strongarm

* Residue amplifier and bias
xresamp topp topn resp resn amp amp_rst vcm vbn vbp pd vdd vss newdip_resamp
xbias pd vbn vbp vdd vss newdip_bias

* Logic inputs
* Thresholds sit at half the supply. The bridges have no supply pin, so their levels
* follow the parameter vdd, which the benches also apply to vddd.
alogic_in [compp dither_en pd rst_n clk] [d_comp d_dither_en d_pd d_rst_n d_clk] newdip_input_bridge
.model newdip_input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* Logic
* The wrapper's vectors are listed from their top bit down.
* The output delay stands for clock to output of the kit's flip-flops at the typical corner.
alogic [d_comp d_dither_en d_pd d_rst_n d_clk]
+ [d_valid d_dither d_code_new1 d_code_new2 d_code_new3 d_code_new4 d_code_new5
+  d_code1 d_code2 d_code3 d_code4 d_code5 d_hold d_amp_rst d_amp d_term
+  d_dacn1 d_dacn2 d_dacn3 d_dacn4 d_dacn5 d_dacp1 d_dacp2 d_dacp3 d_dacp4 d_dacp5
+  d_en d_comp_clk d_sample] newdip_logic
.model newdip_logic d_cosim simulation="$ROOT/build/cosim/newdip_cosim.so" delay=200p

* Logic outputs
alogic_out [d_valid d_dither d_code_new1 d_code_new2 d_code_new3 d_code_new4 d_code_new5
+ d_code1 d_code2 d_code3 d_code4 d_code5 d_hold d_amp_rst d_amp d_term
+ d_dacn1 d_dacn2 d_dacn3 d_dacn4 d_dacn5 d_dacp1 d_dacp2 d_dacp3 d_dacp4 d_dacp5
+ d_en d_comp_clk d_sample]
+ [valid dither code_new1 code_new2 code_new3 code_new4 code_new5
+ code1 code2 code3 code4 code5 hold amp_rst amp term
+ dacn1 dacn2 dacn3 dacn4 dacn5 dacp1 dacp2 dacp3 dacp4 dacp5
+ en comp_clk sample] newdip_output_bridge
.model newdip_output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Wire loads of the logic nets
xwire_sample sample vss cparasitic C=10f
xwire_comp_clk comp_clk vss cparasitic C=10f
xwire_en en vss cparasitic C=10f
xwire_amp amp vss cparasitic C=10f
xwire_amp_rst amp_rst vss cparasitic C=10f

.ends newdip_stage
