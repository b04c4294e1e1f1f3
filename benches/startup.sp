Bias start-up from power-down

* supplies and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cvdd vdd 0 100p
Vcmsource cmsource 0 {vcm}
Rcm cmsource vcm 10
Ccm vcm 0 10p

* power-down released at 100 ns through 50 ohm with a 50 ps edge
Vpdsource pdsource 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
Rpd pdsource pd 50

* amplifier held in reset as the logic holds it, a load on vbn and vbp
Vrstsource rstsource 0 {vdd}
Rrst rstsource rst 50
Vampsource ampsource 0 0
Ramp ampsource amp 50

* device under test
Xbias pd vbn vbp vdd 0 newdip_bias
Xamplifier vcm vcm outp outn amp rst vcm vbn vbp pd vdd 0 newdip_resamp

* preamplifier as a load on vbp, its inputs at vcm as in sampling
Xpreamp vcm vcm preoutp preoutn vbp pd vdd 0 newdip_preamp

* copies of the vbn and vbp diodes that report the bias current
XMncopy ncopy vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Vncopy vdd ncopy 0.7
XMpcopy pcopy vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vpcopy pcopy 0 0.5

.save i(vncopy) i(vpcopy) v(vbn) v(vbp) v(xbias.start)

.control
tran 0.1n 1u
let ibias = i(vncopy)
let ipcopy = i(vpcopy)
let n = length(ibias)
let final = ibias[n - 1]

* walk back from the end to the last point outside 1 percent
let k = n - 1
while abs(ibias[k] - final) < 0.01 * abs(final)
  let k = k - 1
end
let settle_ns = (time[k + 1] - 100n) * 1e9
let ibias_ua = final * 1e6
let ibias_p_ua = ipcopy[n - 1] * 1e6
let powered_down = time le 99n
let ibias_off_ua = vecmax(abs(ibias * powered_down)) * 1e6
let start_final = v(xbias.start)[n - 1]
echo "start-up: pd released at 100 ns, current before release and settling follow"
print ibias_off_ua
print settle_ns
print ibias_ua
print ibias_p_ua
print start_final
.endc
.end
