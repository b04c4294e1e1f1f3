Newdip back-end edge moved around R_19

.include "$ROOT/spice/newdip_stage.spice"
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/sources.inc"

* Power-down off
vpd_source pd_source 0 0
rpd pd_source pd 50

* Input levels 32, 0, 63, 5, 58, 20, 43 and 31 of the stage bench through 50 ohm
* Each level is applied 50 ns into the conversion before its own.
vin_p_source vin_p_source 0 pwl(0 {vcm+0.00390625} 62.5n {vcm+0.00390625} 63.5n {vcm-0.24609375}
+ 162.5n {vcm-0.24609375} 163.5n {vcm+0.24609375} 262.5n {vcm+0.24609375} 263.5n {vcm-0.20703125}
+ 362.5n {vcm-0.20703125} 363.5n {vcm+0.20703125} 462.5n {vcm+0.20703125} 463.5n {vcm-0.08984375}
+ 562.5n {vcm-0.08984375} 563.5n {vcm+0.08984375} 662.5n {vcm+0.08984375} 663.5n {vcm-0.00390625})
vin_n_source vin_n_source 0 pwl(0 {vcm-0.00390625} 62.5n {vcm-0.00390625} 63.5n {vcm+0.24609375}
+ 162.5n {vcm+0.24609375} 163.5n {vcm-0.24609375} 262.5n {vcm-0.24609375} 263.5n {vcm+0.20703125}
+ 362.5n {vcm+0.20703125} 363.5n {vcm-0.20703125} 462.5n {vcm-0.20703125} 463.5n {vcm+0.08984375}
+ 562.5n {vcm+0.08984375} 563.5n {vcm-0.08984375} 662.5n {vcm-0.08984375} 663.5n {vcm+0.00390625})
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50

* Stage
xstage vinp vinn vrefp vrefn vcm clk rst_n pd dither_en resp resn
+ code1 code2 code3 code4 code5 code_new1 code_new2 code_new3 code_new4 code_new5
+ dither valid hold vdd vddd 0 newdip_stage

* Back-end clocked by a bench edge in place of hold
* hold crosses half the supply 0.225 ns after R_19, and the first R_19 is at 107.5 ns.
* backend_shift_ns moves this edge, which the review runs set to -0.3, 0 and 0.3.
.param backend_shift_ns = 0
vbackend_clock_source backend_clock_source 0 pulse(0 {vdd} {107.7n+backend_shift_ns*1n} 50p 50p 49.95n 100n)
rbackend_clock backend_clock_source backend_clock 50
xbackend resp resn backend_clock vcm heldp heldn topbp topbn vdd_backend 0 bench_backend

* Start the comparator's output latch in a defined state
.ic v(xstage.compp)=0 v(xstage.compn)={vdd}

.save v(resp) v(resn) v(xbackend.track) v(vdd)
* Start from power-on with every node at zero and the logic in reset
.tran 20p 812.5n 0 100p uic

.control
run

* Take each residue when the back-end's top-plate switches open
shell rm -f edge_rows.txt
let amplifier_out = v(resp) - v(resn)
let half = v(vdd)[0] / 2
let conversion = 0
while conversion < 8
  let window = 12.5n + conversion * 100n + 90n
  meas tran open_time when v(xbackend.track)=$&half fall=1 td=$&window
  let at_open = open_time + 20p
  meas tran held find amplifier_out at=$&at_open
  echo "$&conversion $&open_time $&held" >> edge_rows.txt
  let conversion = conversion + 1
end
echo "backend_edge: wrote 8 conversion rows"
.endc
.end
