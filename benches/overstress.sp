Newdip bootstrapped switch terminal voltages

* Supplies
* The run starts at power-on from zero with uic, which gives every node a defined start.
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

* Input at the two full-scale extremes, 50 ohm a side
* The input steps during the hold phase of each 100 ns conversion, so tracking starts
* from the far extreme: +0.5 V, -0.5 V, then +0.5 V differential after a first conversion at +0.5 V.
vsignalp signalp 0 pwl(0 {vcm+0.25} 150n {vcm+0.25} 151n {vcm-0.25} 250n {vcm-0.25} 251n {vcm+0.25})
rsignalp signalp vinp 50
vsignaln signaln 0 pwl(0 {vcm-0.25} 150n {vcm-0.25} 151n {vcm+0.25} 250n {vcm+0.25} 251n {vcm-0.25})
rsignaln signaln vinn 50

* Phase clocks at 10 MS/s
* sample is high from 0 to 15 ns and en from 17.5 to 97.5 ns of every 100 ns conversion,
* the first conversion starting at 100 ns.
vsamplesource samplesource 0 pulse(0 {vdd} 100n 50p 50p 14.95n 100n)
rsample samplesource sample 50
vensource ensource 0 pulse(0 {vdd} 117.5n 50p 50p 79.95n 100n)
ren ensource en 50

* Bootstrapped switch
* Every port is tied to a bench net of its own name, which the post script relies on.
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn vcm sample vdd vss newdip_bootstrap

* CDAC at code 16
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ vss vdd vdd vdd vdd vdd vss vss vss vss vss en vrefp vrefn vss newdip_cdac

* Top-plate load of the preamp and summing-node switches
xpreampp topp vss cparasitic c=20f
xpreampn topn vss cparasitic c=20f
xsummingp topp vss cparasitic c=15f
xsummingn topn vss cparasitic c=15f

.control
set num_threads=1
set filetype=ascii

* Save every net of the switch
save vinp vinn vcm sample vdd vss topp topn
+ botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6
+ xboot.sample_bar xboot.top_track xboot.delay_true xboot.hold xboot.track
+ xboot.late_hold xboot.top_late_hold
+ xboot.boost_top xboot.base_top xboot.gate_top xboot.pass_gate_top xboot.pulldown_top
+ xboot.boost_p xboot.base_p xboot.gate_p xboot.pass_gate_p xboot.pulldown_p
+ xboot.boost_n xboot.base_n xboot.gate_n xboot.pass_gate_n xboot.pulldown_n
+ xboot.stack_p xboot.stack_n

* Run power-on and three conversions
tran 10p 400n 0 10p uic
write overstress.raw
.endc

.end
