* Newdip stage top level with the logic as kit cells
* The logic is the synthesised netlist of kit standard cells on vddd, which
* make synth writes to build/synth/newdip_logic_gates.spice.

.subckt newdip_stage vinp vinn vrefp vrefn vcm clk rst_n pd dither_en resp resn
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid hold vdd vddd vss
.include "$ROOT/spice/newdip_stage_core.inc"
.ends newdip_stage

.include "$ROOT/build/synth/newdip_logic_gates.spice"
