Newdip power at 10 MS/s

.include "$ROOT/spice/newdip_stage_gates.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/supplies.inc"

* The logic is the synthesised kit-cell netlist, so vddd carries its current.

* Power-down off
vpd_source pd_source 0 0
rpd pd_source pd 50

* Input a little above midscale through 50 ohm
vin_p_source vin_p_source 0 {vcm+0.0511}
vin_n_source vin_n_source 0 {vcm-0.0511}
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save i(vvdd) i(vvddd) i(vrefp_source) i(vrefn_source) i(vcm_source) v(vdd) v(vrefp_source) v(vrefn_source) v(vcm_source)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 20p 512.5n 0 100p uic

.control

* Loosen the tolerance for this bench's CPU time
* The logic's 2,782 transistors make this the longest single run of CI. At reltol 3e-3 the
* power came out 0.15% above the run at 1e-3, in 12% less time (doc/ci_cost.md).
option reltol=3e-3
run

* Average each supply over conversions 3 and 4
* The bias and the amplifier's common mode settle over the first conversions, so the
* two conversions' currents and their difference are printed to show that they have.
meas tran vdd_c3 avg i(vvdd) from=312.5n to=412.5n
meas tran vdd_c4 avg i(vvdd) from=412.5n to=512.5n
meas tran vddd_c3 avg i(vvddd) from=312.5n to=412.5n
meas tran vddd_c4 avg i(vvddd) from=412.5n to=512.5n
meas tran vrefp_c3 avg i(vrefp_source) from=312.5n to=412.5n
meas tran vrefp_c4 avg i(vrefp_source) from=412.5n to=512.5n
meas tran vrefn_c3 avg i(vrefn_source) from=312.5n to=412.5n
meas tran vrefn_c4 avg i(vrefn_source) from=412.5n to=512.5n
meas tran vcm_c3 avg i(vcm_source) from=312.5n to=412.5n
meas tran vcm_c4 avg i(vcm_source) from=412.5n to=512.5n

* Print each supply's current in both conversions and the change
let vdd_conversion3_ua = -1e6 * vdd_c3
let vdd_conversion4_ua = -1e6 * vdd_c4
let vdd_change_ua = vdd_conversion4_ua - vdd_conversion3_ua
let vddd_conversion3_ua = -1e6 * vddd_c3
let vddd_conversion4_ua = -1e6 * vddd_c4
let vddd_change_ua = vddd_conversion4_ua - vddd_conversion3_ua
let vrefp_conversion3_ua = -1e6 * vrefp_c3
let vrefp_conversion4_ua = -1e6 * vrefp_c4
let vrefp_change_ua = vrefp_conversion4_ua - vrefp_conversion3_ua
let vrefn_conversion3_ua = -1e6 * vrefn_c3
let vrefn_conversion4_ua = -1e6 * vrefn_c4
let vrefn_change_ua = vrefn_conversion4_ua - vrefn_conversion3_ua
let vcm_conversion3_ua = -1e6 * vcm_c3
let vcm_conversion4_ua = -1e6 * vcm_c4
let vcm_change_ua = vcm_conversion4_ua - vcm_conversion3_ua
print vdd_conversion3_ua vdd_conversion4_ua vdd_change_ua
print vddd_conversion3_ua vddd_conversion4_ua vddd_change_ua
print vrefp_conversion3_ua vrefp_conversion4_ua vrefp_change_ua
print vrefn_conversion3_ua vrefn_conversion4_ua vrefn_change_ua
print vcm_conversion3_ua vcm_conversion4_ua vcm_change_ua

* Take the power delivered by each source in each conversion
let vdd_volts = v(vdd)[0]
let vrefp_volts = v(vrefp_source)[0]
let vrefn_volts = v(vrefn_source)[0]
let vcm_volts = v(vcm_source)[0]
let conversion3_mw = 1e-3 * (vdd_volts * (vdd_conversion3_ua + vddd_conversion3_ua) + vrefp_volts * vrefp_conversion3_ua + vrefn_volts * vrefn_conversion3_ua + vcm_volts * vcm_conversion3_ua)
let conversion4_mw = 1e-3 * (vdd_volts * (vdd_conversion4_ua + vddd_conversion4_ua) + vrefp_volts * vrefp_conversion4_ua + vrefn_volts * vrefn_conversion4_ua + vcm_volts * vcm_conversion4_ua)
let power_change_pct = 100 * (conversion4_mw - conversion3_mw) / conversion3_mw
let analog_mw = 1e-3 * vdd_volts * (vdd_conversion3_ua + vdd_conversion4_ua) / 2
let logic_mw = 1e-3 * vdd_volts * (vddd_conversion3_ua + vddd_conversion4_ua) / 2
print conversion3_mw conversion4_mw power_change_pct analog_mw logic_mw

* Give the power only where the two conversions agree within 1%
if abs(power_change_pct) < 1
  let power_mw = (conversion3_mw + conversion4_mw) / 2
  print power_mw
else
  echo "power: conversions 3 and 4 differ by more than 1%, so the supplies have not settled"
end
.endc
.end
