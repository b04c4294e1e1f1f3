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
* The 1 F capacitors leave the operating point alone and remove the gain from
* the input pair's gate-drain capacitance, so the difference is the Miller share.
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
op
let output_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -i(vdd) * 1e6 / 2
print output_cm_v supply_ua

* Run the input admittance
ac dec 20 1e6 1e9
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let omega = 2 * pi * frequency
let cin_side = -imag(i(vdrivep)) / (0.5 * omega) * 1e15
let cin_side_n = imag(i(vdriven)) / (0.5 * omega) * 1e15
let cheld_side = -imag(i(vheldp)) / (0.5 * omega) * 1e15
let miller_side = cin_side - cheld_side
let rin_side_kohm = 0.5 / real(-i(vdrivep)) / 1e3

* Read the figures at 10, 30 and 100 MHz
meas ac preamp_gain find gain at=10e6
meas ac cin_ff find cin_side at=30e6
meas ac cin_n_ff find cin_side_n at=30e6
meas ac cheld_ff find cheld_side at=30e6
meas ac miller_ff find miller_side at=30e6
meas ac cin_10meg_ff find cin_side at=10e6
meas ac cin_100meg_ff find cin_side at=100e6
meas ac miller_10meg_ff find miller_side at=10e6
meas ac miller_100meg_ff find miller_side at=100e6
let miller_share = miller_ff / cin_ff
print preamp_gain cin_ff cin_n_ff cheld_ff miller_ff miller_share
print cin_10meg_ff cin_100meg_ff miller_10meg_ff miller_100meg_ff
.endc

.end
