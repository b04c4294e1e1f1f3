* Forced-code fixture circuit without logic or comparator

.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/sources.inc"

* Input levels through 50 ohm, power-down off
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50
vpd pd 0 0

* Sampling network, amplifier and bias
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn vcm sample vdd 0 newdip_bootstrap
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en vrefp vrefn 0 newdip_cdac
xresamp topp topn resp resn amp amp_rst vcm vbn vbp pd vdd 0 newdip_resamp
xbias pd vbn vbp vdd 0 newdip_bias
xbackend resp resn hold vcm heldp heldn topbp topbn vdd_backend 0 bench_backend
