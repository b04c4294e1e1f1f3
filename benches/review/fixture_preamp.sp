Newdip forced-code fixture with the comparator attached

.include "$ROOT/benches/review/fixture.inc"

* Preamp and latch on the top plates, strobed as in a conversion
xpreamp topn topp prep pren vbp pd vdd 0 newdip_preamp
xlatch prep pren comp_clk compp compn vdd 0 newdip_strongarm
.ic v(compp)=0 v(compn)={vdd}

.end
