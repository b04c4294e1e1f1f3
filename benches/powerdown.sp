Newdip power-down current

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/supplies.inc"

* Power-down held high, clock running
vpd_source pd_source 0 {vdd}
rpd pd_source pd 50

* Input at full scale through 50 ohm
vin_p_source vin_p_source 0 {vcm+0.24}
vin_n_source vin_n_source 0 {vcm-0.24}
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save i(vvdd) i(vvddd) i(vrefp_source) i(vrefn_source) i(vcm_source)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 20p 400n 0 100p uic

.control
run

* Average every supply over the last 100 ns
meas tran idd avg i(vvdd) from=300n to=400n
meas tran iddd avg i(vvddd) from=300n to=400n
meas tran irefp avg i(vrefp_source) from=300n to=400n
meas tran irefn avg i(vrefn_source) from=300n to=400n
meas tran icm avg i(vcm_source) from=300n to=400n

* Add the magnitudes, since a reference can sink as well as source
let analog_ua = 1e6 * abs(idd)
let logic_ua = 1e6 * abs(iddd)
let reference_ua = 1e6 * (abs(irefp) + abs(irefn) + abs(icm))
let idd_ua = analog_ua + logic_ua + reference_ua
print analog_ua logic_ua reference_ua idd_ua
.endc
.end
