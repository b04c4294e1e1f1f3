Newdip logic pin loads

* Measure the charge that each analog pin of the logic draws for a full swing
* make flow-loads runs it in build/flow-loads, beside the kit's .spiceinit.
* Each pin rises in a window of its own, with every other pin low, at ss, wcs, 1.08 V, 100 C.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include ../../build/netlist/newdip_bootstrap.spice
.include ../../build/netlist/newdip_cdac.spice
.include ../../build/netlist/newdip_strongarm.spice
.include ../../build/netlist/newdip_resamp.spice
.include ../../build/netlist/newdip_bias.spice
.include ../../build/netlist/bench_bootstrap.spice
.temp 100
.param vdd=1.08 vcm=0.65

vvdd vdd 0 {vdd}
vvrefp vrefp 0 0.9
vvrefn vrefn 0 0.4
vvcm vcm 0 {vcm}
vvin vin 0 {vcm}
vpd pd 0 0
vlatch_in latch_in 0 {vdd-0.25}

xboot vin vin botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn vcm sample vdd 0 newdip_bootstrap
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en vrefp vrefn 0 newdip_cdac
xlatch latch_in latch_in comp_clk compp compn vdd 0 newdip_strongarm
xresamp topp topn resp resn amp amp_rst vcm vbn vbp pd vdd 0 newdip_resamp
xbias pd vbn vbp vdd 0 newdip_bias
xbackend resp resn heldp1 heldp2 heldp3 heldp4 heldp5 heldp6 heldn1 heldn2 heldn3 heldn4 heldn5 heldn6
+ heldtopp heldtopn vcm hold vdd 0 bench_bootstrap

* Step one pin every 4 ns
vdacp1 dacp1 0 pulse(0 {vdd} 2n 50p 50p 100n 200n)
vdacp2 dacp2 0 pulse(0 {vdd} 6n 50p 50p 100n 200n)
vdacp3 dacp3 0 pulse(0 {vdd} 10n 50p 50p 100n 200n)
vdacp4 dacp4 0 pulse(0 {vdd} 14n 50p 50p 100n 200n)
vdacp5 dacp5 0 pulse(0 {vdd} 18n 50p 50p 100n 200n)
vdacn1 dacn1 0 pulse(0 {vdd} 22n 50p 50p 100n 200n)
vdacn2 dacn2 0 pulse(0 {vdd} 26n 50p 50p 100n 200n)
vdacn3 dacn3 0 pulse(0 {vdd} 30n 50p 50p 100n 200n)
vdacn4 dacn4 0 pulse(0 {vdd} 34n 50p 50p 100n 200n)
vdacn5 dacn5 0 pulse(0 {vdd} 38n 50p 50p 100n 200n)
vterm term 0 pulse(0 {vdd} 42n 50p 50p 100n 200n)
ven en 0 pulse(0 {vdd} 46n 50p 50p 100n 200n)
vsample sample 0 pulse(0 {vdd} 50n 50p 50p 100n 200n)
vcomp_clk comp_clk 0 pulse(0 {vdd} 54n 50p 50p 100n 200n)
vamp amp 0 pulse(0 {vdd} 58n 50p 50p 100n 200n)
vamp_rst amp_rst 0 pulse(0 {vdd} 62n 50p 50p 100n 200n)
vhold hold 0 pulse(0 {vdd} 66n 50p 50p 100n 200n)

.options reltol=1e-4 method=gear
.tran 5p 69n 0 20p

.control
set num_threads=1
run
let k = 0
foreach pin dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en sample comp_clk amp amp_rst hold
  let start = 1.5n + 4n * k
  let stop = start + 3n
  meas tran charge integ i(v$pin) from=$&start to=$&stop
  let load_ff = -charge / 1.08 * 1e15
  echo "load_{$pin}_ff = $&load_ff"
  let k = k + 1
end
.endc
.end
