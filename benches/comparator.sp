Newdip comparator offset and decision time

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vmeterpre vdd vddpre 0
vmetersa vdd vddsa 0
vpd pd 0 0

* Bias generator, as in the stage
xbias pd vbn vbp vdd vss newdip_bias

* Comparator clock, 200 MHz, high for the first half of each cycle
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clocksource clk 50

* Input ramps, held at zero until 38.5 ns, then up and down over 120 strobes each
* Strobe k rises at 1 ns + k 5 ns. The up ramp spans strobes 12 to 132, the down ramp 136 to 256.
vcommon common 0 {vcm}
vrampp rampp common pwl(0 0 38.5n 0 40n -6m 61n -6m 661n 6m 681n 6m 1281n -6m 1300n -6m)
vrampn rampn common pwl(0 0 38.5n 0 40n 6m 61n 6m 661n -6m 681n -6m 1281n 6m 1300n 6m)

* Toggle sources for the decision-time run and the AC drive, zero during the ramps
vtogglep sourcep rampp dc 0 ac 0.5 pulse(0 0 2.5n 50p 50p 4.95n 10n)
vtogglen sourcen rampn dc 0 ac -0.5 pulse(0 0 2.5n 50p 50p 4.95n 10n)

* Top plates
* Each input sees 1 kohm, the bootstrap's on resistance, into 480 fF of cap_cmim, the top plate.
rtopp sourcep inp 1k
rtopn sourcen inn 1k
xtopp inp vss cap_cmim w=17.85u l=17.85u m=1
xtopn inn vss cap_cmim w=17.85u l=17.85u m=1

* Comparator under test
xpreamp inp inn midp midn vbp pd vddpre vss newdip_preamp
xlatch midp midn clk outp outn vddsa vss newdip_strongarm

* Start the SR latch in a defined state
* The operating point otherwise finds the SR latch at its metastable point, where both NORs draw crowbar current.
.ic v(outp)=0

* SAR register inputs as load
xloadpp loadp outp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadpn loadp outp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xloadnp loadn outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadnn loadn outn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.control
set num_threads=1
let strobes = 120

* Set this bench's own tolerance and integration
* The ramps step by 0.1 mV, and the project's reltol of 1e-3 allows 0.6 mV on a 0.6 V node.
* Under gear one mismatch sample stopped on a clock edge with a time step too small at vbn,
* and trap gives the same crossings to 0.2 uV on the samples that finish under both.
option reltol=1e-4 method=trap

* Measure preamplifier gain and bandwidth
op
let supply = v(vdd)
let half = supply / 2
set halfvdd = "$&half"
let preamp_cm_v = (v(midp) + v(midn)) / 2
let preamp_power_uw = i(vmeterpre) * supply * 1e6
print preamp_cm_v preamp_power_uw
ac dec 40 1e6 1e11
let response = (v(midp) - v(midn)) / (v(inp) - v(inn))
let magnitude = mag(response)
let preamp_gain = magnitude[0]
let corner = preamp_gain / sqrt(2)
meas ac bandwidth when magnitude=$&corner fall=1
let preamp_tau_ns = 1e9 / (2 * pi * bandwidth)
print preamp_gain preamp_tau_ns

* Run the slow ramps
* Strobe k sits at index 2 + 10 k of the 0.5 ns output grid. The time step is capped at
* 0.25 ns, because with the cascoded preamp a sample could stop at a clock edge with a time
* step too small at vbn when the step before the edge was 0.5 ns.
save v(inp) v(inn) v(outp) i(vmetersa)
tran 0.5n 1300n 0 0.25n

* Measure the latch power over the ramps
meas tran latchcurrent avg i(vmetersa) from=61n to=1281n
let latch_power_uw = latchcurrent * $halfvdd * 2e6
print latch_power_uw

* Sample the ramps on a 0.5 ns grid
linearize v(inp) v(inn) v(outp)
let differential = v(inp) - v(inn)
let output = v(outp)
let threshold = $halfvdd

* Count decisions on the up ramp
shell rm -f ramp_up.txt ramp_down.txt
let k = 0
let zeros = 0
let changes = 0
let previous = -1
while k le strobes
  let strobe = 2 + (12 + k) * 10
  let late = strobe + 9
  let bit = output[$&late] gt threshold
  let level = differential[$&strobe]
  echo "$&level $&bit" >> ramp_up.txt
  if previous ge 0
    if bit ne previous
      let changes = changes + 1
    end
  end
  if k eq 0
    let upstart = differential[$&strobe]
    let firstbit = bit
  end
  if k eq strobes
    let upend = differential[$&strobe]
    let lastbit = bit
  end
  let previous = bit
  let zeros = zeros + (1 - bit)
  let k = k + 1
end
let upstep = (upend - upstart) / strobes
let upcross = upstart + (zeros - 0.5) * upstep
let upvalid = (firstbit eq 0) and (lastbit eq 1)
let upchanges = changes

* Count decisions on the down ramp
let k = 0
let ones = 0
let changes = 0
let previous = -1
while k le strobes
  let strobe = 2 + (136 + k) * 10
  let late = strobe + 9
  let bit = output[$&late] gt threshold
  let level = differential[$&strobe]
  echo "$&level $&bit" >> ramp_down.txt
  if previous ge 0
    if bit ne previous
      let changes = changes + 1
    end
  end
  if k eq 0
    let downstart = differential[$&strobe]
    let firstbit = bit
  end
  if k eq strobes
    let downend = differential[$&strobe]
    let lastbit = bit
  end
  let previous = bit
  let ones = ones + bit
  let k = k + 1
end
let downstep = (downstart - downend) / strobes
let downcross = downstart - (ones - 0.5) * downstep
let downvalid = (firstbit eq 1) and (lastbit eq 0)
let downchanges = changes

* Find the centre for the decision-time run
* The offset figure itself comes from the post script, which reads the two ramps.
let up_mv = upcross * 1e3
let down_mv = downcross * 1e3
let step_mv = upstep * 1e3
print up_mv down_mv step_mv upchanges downchanges
let valid = upvalid and downvalid
if valid eq 0
  echo "error: the decisions do not change inside the ramps, so the offset is beyond the span"
else
  let centre_mv = (upcross + downcross) / 2 * 1e3
  print centre_mv
end

* Toggle 1 mV either side of the offset
* Each strobe from the second on flips the decision, so the latch output moves on every rising clock.
if valid eq 1
  let low = (centre_mv - 1) * 1e-3 / 2
  let high = (centre_mv + 1) * 1e-3 / 2
  let lowneg = -low
  let highneg = -high
  alter @vtogglep[pulse] = [ $&low $&high 2.5n 50p 50p 4.95n 10n ]
  alter @vtogglen[pulse] = [ $&lowneg $&highneg 2.5n 50p 50p 4.95n 10n ]
  save v(outp) v(clk)
  tran 5p 22n
  meas tran decide_fall trig v(clk) val=$halfvdd rise=3 targ v(outp) val=$halfvdd fall=1 td=11n
  meas tran decide_rise trig v(clk) val=$halfvdd rise=4 targ v(outp) val=$halfvdd rise=1 td=16n
  let decide_ns = decide_rise * 1e9
  if decide_fall gt decide_rise
    let decide_ns = decide_fall * 1e9
  end
  let decide_rise_ns = decide_rise * 1e9
  let decide_fall_ns = decide_fall * 1e9
  print decide_rise_ns decide_fall_ns decide_ns
end
.endc

.end
