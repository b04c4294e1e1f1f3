Newdip power at 10 MS/s

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/supplies.inc"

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
.tran 20p 412.5n 0 100p uic

.control
run

* Average each supply over conversions 2 and 3
meas tran idd avg i(vvdd) from=212.5n to=412.5n
meas tran iddd avg i(vvddd) from=212.5n to=412.5n
meas tran irefp avg i(vrefp_source) from=212.5n to=412.5n
meas tran irefn avg i(vrefn_source) from=212.5n to=412.5n
meas tran icm avg i(vcm_source) from=212.5n to=412.5n

* Take the power delivered by each source
let vdd_volts = v(vdd)[0]
let vrefp_volts = v(vrefp_source)[0]
let vrefn_volts = v(vrefn_source)[0]
let vcm_volts = v(vcm_source)[0]
let power_mw = -1e3 * (vdd_volts * (idd + iddd) + vrefp_volts * irefp + vrefn_volts * irefn + vcm_volts * icm)
let analog_mw = -1e3 * vdd_volts * idd
print analog_mw power_mw
.endc
.end
