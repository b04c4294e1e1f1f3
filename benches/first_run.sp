Newdip stage at ten input levels

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/tests/cases/first_run_levels.inc"

.include "$ROOT/benches/supplies.inc"

* Power-down off
vpd_source pd_source 0 0
rpd pd_source pd 50

* Input levels through 50 ohm
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

.save v(resp) v(resn) v(xbackend.track) v(vdd)
+ v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code_new1) v(code_new2) v(code_new3) v(code_new4) v(code_new5)
* Start from power-on with every node at zero and the logic in reset
.tran 100p 1412.5n 0 1n uic

.control
set xtrtol=7

* Pause after every conversion to report progress
* A stop condition stays true once met, so each one is deleted before the next is set.
let conversions = 14
stop when time > 112.5n
run
let conversion = 1
while conversion < conversions
  echo "first run: conversion $&conversion of $&conversions simulated"
  delete all
  let next = 12.5n + (conversion + 1) * 100n
  stop when time > $&next
  resume
  let conversion = conversion + 1
end
echo "first run: conversion $&conversions of $&conversions simulated"

* Write the waveforms for the post script
let residue = v(resp) - v(resn)
wrdata first_run_waves.txt residue v(xbackend.track) v(vdd) v(code1) v(code2) v(code3) v(code4) v(code5) v(code_new1) v(code_new2) v(code_new3) v(code_new4) v(code_new5)
echo "first run: wrote first_run_waves.txt"
rusage totalcputime
.endc
.end
