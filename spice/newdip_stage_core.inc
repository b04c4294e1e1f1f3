* Newdip stage body
* The devices of newdip_stage, read inside its .subckt by newdip_stage.spice and
* newdip_stage_gates.spice, which differ only in the definition of newdip_logic.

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

* Logic on vddd
xlogic clk rst_n pd dither_en compp sample comp_clk en
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term amp amp_rst hold
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid vddd vss newdip_logic

* Wire loads of the logic nets
xwire_sample sample vss cparasitic C=10f
xwire_comp_clk comp_clk vss cparasitic C=10f
xwire_en en vss cparasitic C=10f
xwire_amp amp vss cparasitic C=10f
xwire_amp_rst amp_rst vss cparasitic C=10f
