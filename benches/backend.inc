* Bench back-end sampler

* The back-end of the benches: 100 fF a side behind a copy of the bootstrapped switch,
* tracking while hold is low. The held residue is the voltage across each capacitor.
* The copy is the switch's schematic under the name bench_bootstrap, made by the Makefile,
* so that only the stage's own switch is simulated as extracted.
.include "$ROOT/build/netlist/bench_bootstrap.spice"

.subckt bench_backend resp resn hold vcm heldp heldn topbp topbn vdd vss

* Invert hold into the switch's track phase
xtrack_p track hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xtrack_n track hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* Sample on the six segments in parallel
xswitch resp resn heldp heldp heldp heldp heldp heldp heldn heldn heldn heldn heldn heldn
+ topbp topbn vcm track vdd vss bench_bootstrap

* Hold 100 fF a side
xcap_p topbp heldp cap_cmim w=8.1u l=8.1u m=1
xcap_n topbn heldn cap_cmim w=8.1u l=8.1u m=1

.ends bench_backend
