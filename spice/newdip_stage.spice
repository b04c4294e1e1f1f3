* Newdip stage top level
* The logic runs as its d_cosim model, behind the kit cells that drive its analog pins on vddd.
* benches/power.sp and benches/powerdown.sp read newdip_stage_gates.spice instead.

.subckt newdip_stage vinp vinn vrefp vrefn vcm clk rst_n pd dither_en resp resn
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid hold vdd vddd vss
.include "$ROOT/spice/newdip_stage_core.inc"
.ends newdip_stage

.include "$ROOT/spice/newdip_logic_cosim.spice"
