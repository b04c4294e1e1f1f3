Newdip preamp input capacitance and its Miller share

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* Preamp with the latch in reset as load, biased as in the stage
* Ideal sources hold the inputs at vcm and drive them differentially, and their
* currents give the input admittance of each side.
xbias pd vbn vbp vdd vss newdip_bias
vdrivep inp 0 dc {vcm} ac 0.5
vdriven inn 0 dc {vcm} ac -0.5
xpreamp inp inn outp outn vbp pd vdd vss newdip_preamp
xlatch outp outn vss latchp latchn vdd vss newdip_strongarm

* Copy with its outputs held at AC ground
* The 1 F capacitors leave the operating point alone and take the output's swing
* off the input, which the cascodes already do for the pair's own drains.
xbiasheld pd vbnheld vbpheld vdd vss newdip_bias
vheldp heldinp 0 dc {vcm} ac 0.5
vheldn heldinn 0 dc {vcm} ac -0.5
xpreampheld heldinp heldinn heldoutp heldoutn vbpheld pd vdd vss newdip_preamp
xlatchheld heldoutp heldoutn vss heldlatchp heldlatchn vdd vss newdip_strongarm
cheldp heldoutp 0 1
cheldn heldoutn 0 1

* Start the SR latches in a defined state
.ic v(latchp)=0 v(latchn)={vdd} v(heldlatchp)=0 v(heldlatchn)={vdd}

.control
set num_threads=1

* Print the operating point
* The pair's gate-drain capacitance is the sum over its two units on the inp side.
op
let output_cm_v = (v(outp) + v(outn)) / 2
let pair_vds_v = v(xpreamp.drainn) - v(xpreamp.tail)
let cascode_vds_v = v(outn) - v(xpreamp.drainn)
let cgd_ff = (@n.xpreamp.xm1a.nsg13_lv_nmos[cgd] + @n.xpreamp.xm1a.nsg13_lv_nmos[cgdol] + @n.xpreamp.xm1b.nsg13_lv_nmos[cgd] + @n.xpreamp.xm1b.nsg13_lv_nmos[cgdol]) * 1e15
print output_cm_v pair_vds_v cascode_vds_v cgd_ff
set cgd = "$&cgd_ff"

* Run the input admittance
ac dec 20 1e6 1e9
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let drain = mag((v(xpreamp.drainn) - v(xpreamp.drainp)) / (v(inp) - v(inn)))
let omega = 2 * pi * frequency
let cin_side = -imag(i(vdrivep)) / (0.5 * omega) * 1e15
let cin_side_n = imag(i(vdriven)) / (0.5 * omega) * 1e15
let cheld_side = -imag(i(vheldp)) / (0.5 * omega) * 1e15

* Read the figures at 10, 30 and 100 MHz
* The Miller share is the pair's gate-drain capacitance times the gain to its drains,
* and held_ff is the input with the cell's outputs held at AC ground.
meas ac preamp_gain find gain at=10e6
meas ac drain_gain find drain at=30e6
meas ac cin_ff find cin_side at=30e6
meas ac cin_n_ff find cin_side_n at=30e6
meas ac held_ff find cheld_side at=30e6
meas ac cin_10meg_ff find cin_side at=10e6
meas ac cin_100meg_ff find cin_side at=100e6
let miller_ff = $cgd * drain_gain
let miller_share = miller_ff / cin_ff
print preamp_gain drain_gain cin_ff cin_n_ff held_ff miller_ff miller_share
print cin_10meg_ff cin_100meg_ff
.endc

.end
