Newdip wake-up from power-down

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/supplies.inc"

* Power-down released at 200 ns, on a falling clock edge
* A review run sets release_ns = 202.5 to release it on a rising edge.
.param release_ns = 200
vpd_source pd_source 0 pwl(0 {vdd} {release_ns*1n} {vdd} {release_ns*1n+50p} 0)
rpd pd_source pd 50

* Input a quarter LSB into the bin of code 19 through 50 ohm
vin_p_source vin_p_source 0 {vcm+0.05078125}
vin_n_source vin_n_source 0 {vcm-0.05078125}
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save v(vdd) v(resp) v(resn) v(xbackend.track) v(xstage.sample) v(valid) v(vin_p_source) v(vin_n_source)
+ v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code_new1) v(code_new2) v(code_new3) v(code_new4) v(code_new5)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 100p 2300n 0 1n uic

.control

* Restore ngspice's default truncation tolerance
* ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present. Set back to 7, with
* the 1 ns maximum step, it halves the time points of the stage decks (doc/ci_cost.md).
set xtrtol=7
run

* Sample each conversion held after the release, with the source's input
shell rm -f wake_rows.txt
let amplifier_out = v(resp) - v(resn)
let amplifier_common = (v(resp) + v(resn)) / 2
let source_input = v(vin_p_source) - v(vin_n_source)
let half = v(vdd)[0] / 2
meas tran first_sample when v(xstage.sample)=$&half rise=1 td=200n
let conversion = 1
while conversion <= 20

* Take the residue when the back-end's top-plate switches open
  meas tran hold_time when v(xbackend.track)=$&half fall=$&conversion td=$&first_sample
  let code_time = hold_time + 1n
  let at_open = hold_time + 20p
  meas tran held find amplifier_out at=$&at_open
  meas tran common find amplifier_common at=$&at_open
  meas tran held_input find source_input at=$&at_open
  meas tran c1 find v(code1) at=$&code_time
  meas tran c2 find v(code2) at=$&code_time
  meas tran c3 find v(code3) at=$&code_time
  meas tran c4 find v(code4) at=$&code_time
  meas tran c5 find v(code5) at=$&code_time
  meas tran n1 find v(code_new1) at=$&code_time
  meas tran n2 find v(code_new2) at=$&code_time
  meas tran n3 find v(code_new3) at=$&code_time
  meas tran n4 find v(code_new4) at=$&code_time
  meas tran n5 find v(code_new5) at=$&code_time
  meas tran vld find v(valid) at=$&code_time
  echo "$&hold_time $&held $&c1 $&c2 $&c3 $&c4 $&c5 $&n1 $&n2 $&n3 $&n4 $&n5 $&vld $&common $&held_input" >> wake_rows.txt
  let conversion = conversion + 1
end
echo "wakeup: wrote 20 conversion rows"
.endc
.end
