Newdip stage at 64 input levels

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/tests/cases/stage_levels.inc"

.include "$ROOT/benches/supplies.inc"

* Power-down off
vpd_source pd_source 0 0
rpd pd_source pd 50

* Input levels through 50 ohm
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save v(resp) v(resn) v(xbackend.track) v(xstage.sample) v(vdd)
+ v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code_new1) v(code_new2) v(code_new3) v(code_new4) v(code_new5) v(dither) v(valid)
* Start from power-on with every node at zero and the logic in reset
* The whole stage's operating point does not converge reliably, so no run depends on it.
.tran 100p 6812.5n 0 1n uic

.control

* Restore ngspice's default truncation tolerance
* ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present. Set back to 7, with
* the 1 ns maximum step, it halves the time points of the stage decks (doc/ci_cost.md).
set xtrtol=7
run

* Sample every conversion around the back-end's hold
shell rm -f stage_rows.txt
let amplifier_out = v(resp) - v(resn)
let half = v(vdd)[0] / 2
let conversion = 0
while conversion < 68
  let start = 12.5n + conversion * 100n
  let before_hold = start + 94.8n
  let window = start + 90n
  let sample_check = start + 1n
  let code_time = start + 96n

  meas tran sample_level find v(xstage.sample) at=$&sample_check
  meas tran amplifier find amplifier_out at=$&before_hold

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
  echo "$&conversion $&sample_level $&amplifier $&held $&c1 $&c2 $&c3 $&c4 $&c5 $&n1 $&n2 $&n3 $&n4 $&n5 $&dith $&vld" >> stage_rows.txt
  let conversion = conversion + 1
end
echo "stage: wrote 68 conversion rows"
rusage totalcputime
.endc
.end
