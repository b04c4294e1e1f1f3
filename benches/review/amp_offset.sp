Newdip residue amplifier offset in amplification

* Supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
cvdd vdd 0 100p
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 10
ccm vcm 0 10p
vpd pd 0 0

* Bias
xbias pd vbn vbp vdd 0 newdip_bias

* Amplifier with the loads it has in the stage
* CDAC of 32 Cu a side on one DAC level, the preamp on the summing nodes with the latch
* behind it in reset, and the back-end as 100 fF a side.
vdacsource dacsource 0 {vcm}
rdac dacsource dac 10
cdac dac 0 10p
xamp sump sumn outp outn amp rst vcm vbn vbp pd vdd 0 newdip_resamp
xcdacp sump dac cap_cmim w=3.11u l=3.11u m=32
xcdacn sumn dac cap_cmim w=3.11u l=3.11u m=32
xpreamp sumn sump prep pren vbp pd vdd 0 newdip_preamp
xlatch prep pren 0 compp compn vdd 0 newdip_strongarm
xbackp outp 0 cap_cmim w=8.1u l=8.1u m=1
xbackn outn 0 cap_cmim w=8.1u l=8.1u m=1
.ic v(compp)=0 v(compn)={vdd}

* Phases of a 100 ns conversion, as in the loop bench
* Top plates at vcm while sample is high, reset released at 42.5 ns, amplification from 45 ns.
vsample samplesource 0 pulse({vdd} 0 15n 50p 50p 84.95n 100n)
rsample samplesource sample 50
vsampleb samplebsource 0 pulse(0 {vdd} 15n 50p 50p 84.95n 100n)
rsampleb samplebsource sampleb 50
vreset resetsource 0 pulse({vdd} 0 42.5n 50p 50p 54.95n 100n)
rreset resetsource rst 50
vamplify amplifysource 0 pulse(0 {vdd} 45n 50p 50p 52.45n 100n)
ramplify amplifysource amp 50

* Top-plate switches to vcm
xtopp sump sample vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtoppb vcm sampleb sump vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xtopn sumn sample vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtopnb vcm sampleb sumn vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1

.nodeset v(outp)={vcm} v(outn)={vcm}
.save v(outp) v(outn) v(xamp.sump) v(xamp.sumn)

.control
set num_threads=1

* Run three conversions with no input
tran 0.1n 300n

* Read the offset at the end of the third amplification
let output = v(outp) - v(outn)
let input = v(xamp.sump) - v(xamp.sumn)
meas tran output_v find output at=295n
meas tran input_v find input at=295n
meas tran output_before_v find output at=195n
let offset_out_mv = output_v * 1e3
let offset_in_mv = input_v * 1e3
let drift_mv = (output_v - output_before_v) * 1e3
print offset_in_mv offset_out_mv drift_mv
.endc

.end
