Newdip sampler held-output spectrum

* Supplies
* The run starts at power-on from zero with uic, which gives every node a defined start
* where the operating point of the switch's boost loops would not converge.
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0

* References through 10 ohm with bench decoupling
vrefpsource refpsource 0 {vrefp}
rrefp refpsource vrefp 10
crefp vrefp 0 1n
vrefnsource refnsource 0 {vrefn}
rrefn refnsource vrefn 10
crefn vrefn 0 1n
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 10
ccm vcm 0 1n

* Full-scale input, 4.9 MHz, 1.0 Vppd about vcm, 50 ohm a side
* The tone's phase steps back by 2 pi (8/17 - 0.49) rad at 60 ns of every conversion, in hold,
* so that the 17 held samples fall on evenly spaced phases, 8 cycles apart, and a 17-point DFT
* reads each harmonic in its own bin. Each held sample depends only on its own track phase,
* since the DAC drivers reset the bottom plates and the boost capacitors recharge in hold.
vphase phase 0 pwl(0 0 60n 0 62n -0.121968 160n -0.121968 162n -0.243935 260n -0.243935
+ 262n -0.365903 360n -0.365903 362n -0.487871 460n -0.487871 462n -0.609839 560n -0.609839
+ 562n -0.731806 660n -0.731806 662n -0.853774 760n -0.853774 762n -0.975742 860n -0.975742
+ 862n -1.097709 960n -1.097709 962n -1.219677 1060n -1.219677 1062n -1.341645 1160n -1.341645
+ 1162n -1.463613 1260n -1.463613 1262n -1.585580 1360n -1.585580 1362n -1.707548 1460n -1.707548
+ 1462n -1.829516 1560n -1.829516 1562n -1.951483 1660n -1.951483 1662n -2.073451 1760n -2.073451
+ 1762n -2.195419 1860n -2.195419 1862n -2.317387)
bsignalp signalp 0 v = {vcm} + 0.25 * sin(2 * 3.141592653589793 * 4.9e6 * time + v(phase))
rsignalp signalp vinp 50
bsignaln signaln 0 v = {vcm} - 0.25 * sin(2 * 3.141592653589793 * 4.9e6 * time + v(phase))
rsignaln signaln vinn 50

* Phase clocks at 10 MS/s
* sample is high from 0 to 15 ns and en from 17.5 to 97.5 ns of every 100 ns conversion.
vsamplesource samplesource 0 pulse(0 {vdd} 0 50p 50p 14.95n 100n)
rsample samplesource sample 50
vensource ensource 0 pulse(0 {vdd} 17.5n 50p 50p 79.95n 100n)
ren ensource en 50

* Bootstrapped switch
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn vcm sample vdd vss newdip_bootstrap

* CDAC at midscale code 16
* Bit 1 is set, bits 2 to 5 are clear and term is low, so dacp1 and dacn2 to dacn5 are low.
* The DAC inputs are tied to the rails, since they never move in this bench.
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ vss vdd vdd vdd vdd vdd vss vss vss vss vss en vrefp vrefn vss newdip_cdac

* Top-plate load
* Each top plate carries 20 fF for the preamp input and 15 fF for the summing-node switches,
* as kit cparasitic. The preamp's gate capacitance is not attached, because it varies with the
* held voltage and would add a distortion that the conversion itself never sees: the stage
* returns the top plates to vcm before the residue is held.
xpreampp topp vss cparasitic c=20f
xpreampn topn vss cparasitic c=20f
xsummingp topp vss cparasitic c=15f
xsummingn topn vss cparasitic c=15f

* Start the references and common mode at their levels
.ic v(vrefp)={vrefp} v(vrefn)={vrefn} v(vcm)={vcm}

.control
set num_threads=1
set settle = 2
set count = 17

* Run two settling conversions and 17 measured ones
* A conversion is 100 ns and each sample is taken 25 ns into it, 7.5 ns after en rises.
* The run starts from power-on, since the operating point converges only through the
* transient fallback, with the boost capacitors charging in the first hold phase.
save topp topn vinp vcm xboot.gate_p xboot.gate_top
let stop = ($settle + $count - 1) * 100n + 25n + 1n

* Set this bench's own tolerance and step
* The harmonics lie 90 dB below a 0.45 V sample, so the held values need about 15 uV of accuracy.
* At reltol 1e-4 a 250 ps maximum step reads within 2 dB of a 50 or 100 ps step at cold, in
* some 60% of the time of a 100 ps step (doc/ci_cost.md).
option reltol=1e-4
tran 50p $&stop 0 250p uic

* Measure both boosted gate drives late in a track phase
let drive = v(xboot.gate_p) - v(vinp)
let top_drive = v(xboot.gate_top) - v(vcm)
let late = $settle * 100n + 14n
meas tran gate_drive_v find drive at=$&late
meas tran top_drive_v find top_drive at=$&late

* Measure the segment delay after the top-plate switches open
* A switch counts as open when its gate falls to 0.4 V above its source.
meas tran top_open when top_drive=0.4 fall=1 td=$&late > /dev/null
meas tran segment_open when drive=0.4 fall=1 td=$&late > /dev/null
let segment_delay_ps = (segment_open - top_open) * 1e12
print segment_delay_ps

* Take one held sample a conversion
* Resample the run on its 50 ps print step, so each sample time falls on an index.
linearize topp topn
let difference = v(topp) - v(topn)
let held = vector($count)
let k = 0
while k < $count
  let index = (($settle + k) * 100n + 25n) / 50p
  let held[k] = difference[index]
  let k = k + 1
end

* Write the samples from a plot of their own
set resampled = $curplot
setplot new
let held = {$resampled}.held
wrdata held.txt held
.endc

.end
