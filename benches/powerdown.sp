Newdip power-down current

.include "$ROOT/spice/newdip_stage_gates.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/supplies.inc"

* Power-down held high, clock running
* The logic is the synthesised kit-cell netlist, so vddd carries its leakage and the clock gate's input.
vpd_source pd_source 0 {vdd}
rpd pd_source pd 50

* Input at full scale through 50 ohm
vin_p_source vin_p_source 0 {vcm+0.24}
vin_n_source vin_n_source 0 {vcm-0.24}
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

* Start the references' bench decoupling charged
* Charging 2 nF through 10 ohm from zero takes the reference currents some 300 ns to fall
* below the stage's own leakage. The system's references are up before a power-down.
.ic v(vrefp)={vrefp} v(vrefn)={vrefn} v(vcm)={vcm}

.save i(vvdd) i(vvddd) i(vrefp_source) i(vrefn_source) i(vcm_source)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 20p 250n 0 100p uic

.control
run

* Average every supply over the last 100 ns
meas tran idd avg i(vvdd) from=150n to=250n
meas tran iddd avg i(vvddd) from=150n to=250n
meas tran irefp avg i(vrefp_source) from=150n to=250n
meas tran irefn avg i(vrefn_source) from=150n to=250n
meas tran icm avg i(vcm_source) from=150n to=250n

* Add the magnitudes, since a reference can sink as well as source
let analog_ua = 1e6 * abs(idd)
let logic_ua = 1e6 * abs(iddd)
let reference_ua = 1e6 * (abs(irefp) + abs(irefn) + abs(icm))
let total_ua = analog_ua + logic_ua + reference_ua
print analog_ua logic_ua reference_ua total_ua

* Check that the current is flat over the window
* Each slice is 20 ns, four clock cycles, so the clock gate's input charge is the same in every slice.
let slice = 0
let slice_min_ua = 1e9
let slice_max_ua = 0
while slice < 5
  let start = 150e-9 + 20e-9 * slice
  let stop = start + 20e-9
  meas tran slice_dd avg i(vvdd) from=$&start to=$&stop
  meas tran slice_ddd avg i(vvddd) from=$&start to=$&stop
  meas tran slice_refp avg i(vrefp_source) from=$&start to=$&stop
  meas tran slice_refn avg i(vrefn_source) from=$&start to=$&stop
  meas tran slice_cm avg i(vcm_source) from=$&start to=$&stop
  let slice_ua = 1e6 * (abs(slice_dd) + abs(slice_ddd) + abs(slice_refp) + abs(slice_refn) + abs(slice_cm))
  echo slice $&slice from $&start s: $&slice_ua uA
  if slice_ua < slice_min_ua
    let slice_min_ua = slice_ua
  end
  if slice_ua > slice_max_ua
    let slice_max_ua = slice_ua
  end
  let slice = slice + 1
end
let flatness_pct = 100 * (slice_max_ua - slice_min_ua) / total_ua
print flatness_pct

* Give the current only where it is flat within 5%
if flatness_pct < 5
  let idd_ua = total_ua
  print idd_ua
else
  echo "powerdown: the current moves by more than 5% over the window, so it has not settled"
end
.endc
.end
