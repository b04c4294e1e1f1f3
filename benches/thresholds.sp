Newdip stage at levels next to the comparator thresholds

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/tests/cases/threshold_levels.inc"

.include "$ROOT/benches/supplies.inc"

* Power-down off
vpd_source pd_source 0 0
rpd pd_source pd 50

* Input levels through 50 ohm
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save v(resp) v(resn) v(xbackend.track) v(xstage.sample) v(vdd) v(xstage.topp) v(xstage.topn)
+ v(vrefp) v(vrefn) v(xstage.dacp1) v(xstage.dacn1) v(xstage.botp1) v(xstage.botn1)
+ v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code_new1) v(code_new2) v(code_new3) v(code_new4) v(code_new5) v(dither) v(valid)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 100p 1012.5n 0 1n uic

.control

* Restore ngspice's default truncation tolerance
* ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present. Set back to 7, with
* the 1 ns maximum step, it halves the time points of the stage decks (doc/ci_cost.md).
set xtrtol=7
run

* Sample every conversion around the back-end's hold
shell rm -f threshold_rows.txt top_plates.txt
let amplifier_out = v(resp) - v(resn)
let top_plates = v(xstage.topn) - v(xstage.topp)
let half = v(vdd)[0] / 2
let conversion = 0
while conversion < 10
  let start = 12.5n + conversion * 100n
  let before_hold = start + 94.8n
  let window = start + 90n
  let sample_check = start + 1n
  let code_time = start + 96n

  meas tran sample_level find v(xstage.sample) at=$&sample_check
  meas tran amplifier find amplifier_out at=$&before_hold

* Take the top plates 0.1 ns before each strobe and 0.1 ns before the next DAC update
  let strobe = 4
  while strobe <= 8
    let before_strobe = start + strobe * 5n - 0.1n
    let before_update = start + strobe * 5n + 2.4n
    meas tran top_before find top_plates at=$&before_strobe
    meas tran top_after find top_plates at=$&before_update
    echo "$&conversion $&strobe $&top_before $&top_after" >> top_plates.txt
    let strobe = strobe + 1
  end

* Take the residue when the back-end's top-plate switches open
  meas tran open_time when v(xbackend.track)=$&half fall=1 td=$&window
  let at_open = open_time + 20p
  meas tran held find amplifier_out at=$&at_open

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
  meas tran dith find v(dither) at=$&code_time
  meas tran vld find v(valid) at=$&code_time
  echo "$&conversion $&sample_level $&amplifier $&held $&c1 $&c2 $&c3 $&c4 $&c5 $&n1 $&n2 $&n3 $&n4 $&n5 $&dith $&vld" >> threshold_rows.txt
  let conversion = conversion + 1
end
echo "thresholds: wrote 10 conversion rows"

* Time the MSB bottom plates when bit 1 is cleared at F_4 of conversion 3 (-468.8 mV)
* Each time runs from the driver input's mid-swing to 63% of the reference step.
let start = 12.5n + 3 * 100n
let after_strobe = start + 20n
meas tran reference_high find v(vrefp) at=$&after_strobe
meas tran reference_low find v(vrefn) at=$&after_strobe
let reference_step = reference_high - reference_low
let fall_target = reference_high - 0.63 * reference_step
let rise_target = reference_low + 0.63 * reference_step
meas tran fall_edge when v(xstage.dacp1)=$&half rise=1 td=$&after_strobe
meas tran fall_plate when v(xstage.botp1)=$&fall_target fall=1 td=$&after_strobe
meas tran rise_edge when v(xstage.dacn1)=$&half fall=1 td=$&after_strobe
meas tran rise_plate when v(xstage.botn1)=$&rise_target rise=1 td=$&after_strobe
let msb_fall_ns = (fall_plate - fall_edge) * 1e9
let msb_rise_ns = (rise_plate - rise_edge) * 1e9
print msb_fall_ns msb_rise_ns
rusage totalcputime
.endc
.end
