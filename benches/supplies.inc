* Bench supplies, references, clock, stage and back-end

.include "$ROOT/benches/sources.inc"

* Stage and back-end
xstage vinp vinn vrefp vrefn vcm clk rst_n pd dither_en resp resn
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid hold vdd vddd 0 newdip_stage
xbackend resp resn hold vcm heldp heldn topbp topbn vdd_backend 0 bench_backend

* Start the comparator's output latch in a defined state
* From power-on both halves of the SR latch are equal, and it can sit metastable and draw current.
.ic v(xstage.compp)=0 v(xstage.compn)={vdd}
