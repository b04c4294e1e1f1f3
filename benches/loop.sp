Residue amplifier loops in amplification

.param tconv=100n cf=60f ch=100f tie=1000
.param stepsmall=5m steplarge=46.875m

* supplies and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cvdd vdd 0 100p
Vcmsource cmsource 0 {vcm}
Rcm cmsource vcm 10
Ccm vcm 0 10p

* controls held in amplification, power-down released
Vampsource ampsource 0 {vdd}
Ramp ampsource amp 50
Vrstsource rstsource 0 0
Rrst rstsource rst 50
Vpdsource pdsource 0 0
Rpd pdsource pd 50

* bias
Xbias pd vbn vbp vdd 0 newdip_bias

* amplifier with its loads
* CDAC of 32 Cu a side, the preamplifier on the summing nodes as in the stage, with the
* latch behind it in reset, and the back-end as 100 fF a side without its switch.
.subckt loaded inp inn outp outn dacp dacn amp rst vcm vbn vbp pd vdd vss
Xdut inp inn outp outn amp rst vcm vbn vbp pd vdd vss newdip_resamp
XCdacp inp dacp cap_cmim w=3.11u l=3.11u m=32
XCdacn inn dacn cap_cmim w=3.11u l=3.11u m=32
Xpreamp inn inp prep pren vbp pd vdd vss newdip_preamp
Xlatch prep pren vss compp compn vdd vss newdip_strongarm
XCbackp outp vss cap_cmim w=8.1u l=8.1u m=1
XCbackn outn vss cap_cmim w=8.1u l=8.1u m=1
.ends

* amplifier with the reset phase's switched capacitors as their T/C equivalents
* Each Cf gets T/Cf across it, reached through the closed summing-node switch. The reset
* sets each CMFB hold capacitor to vcm - vbp once a conversion, which moves the average
* current Ch (out - vctrl - vcm + vbp) / T between the output and the control node.
.subckt tied inp inn outp outn dacp dacn amp rst vcm vbn vbp pd vdd vss tiescale=1
Xamp inp inn outp outn dacp dacn amp rst vcm vbn vbp pd vdd vss loaded
Rtiep inp outp {tiescale * tconv / cf}
Rtien inn outn {tiescale * tconv / cf}
Brefreshp outp vss I = {ch / tconv} * (v(outp) - v(xamp.xdut.vctrl) - v(vcm) + v(vbp))
Bholdp xamp.xdut.vctrl vss I = -{ch / tconv} * (v(outp) - v(xamp.xdut.vctrl) - v(vcm) + v(vbp))
Brefreshn outn vss I = {ch / tconv} * (v(outn) - v(xamp.xdut.vctrl) - v(vcm) + v(vbp))
Bholdn xamp.xdut.vctrl vss I = -{ch / tconv} * (v(outn) - v(xamp.xdut.vctrl) - v(vcm) + v(vbp))
.ends

* DAC level with its own decoupling
Vdacsource dacsource 0 {vcm}
Rdac dacsource dac 10
Cdac dac 0 10p

* Each loop closes inside the cell, so it is opened at the OTA input with ideal drives.
* The forward part drives the summing nodes and loads the outputs with Cf, the feedback
* part drives the outputs and loads the summing nodes with the OTA input, and the loop
* gain is minus their product. The common-mode loop is opened at the CMFB control node.

* differential loop, forward part: summing nodes driven through 1 F
Xforward fwdp fwdn fwdop fwdon dac dac amp rst vcm vbn vbp pd vdd 0 tied
Vfwd fwdtest 0 dc 0 ac 1
Efwdp fwdsrcp vcm fwdtest 0 0.5
Efwdn fwdsrcn vcm fwdtest 0 -0.5
Cfwdp fwdp fwdsrcp 1
Cfwdn fwdn fwdsrcn 1

* differential loop, feedback part: outputs driven through 1 F
Xfeedback fbp fbn fbop fbon dac dac amp rst vcm vbn vbp pd vdd 0 tied
Vfb fbtest 0 dc 0 ac 1
Efbp fbsrcp vcm fbtest 0 0.5
Efbn fbsrcn vcm fbtest 0 -0.5
Cfbp fbop fbsrcp 1
Cfbn fbon fbsrcn 1

* common-mode loop, forward part: CMFB control node driven through 1 F
Xcmforward cfp cfn cfop cfon dac dac amp rst vcm vbn vbp pd vdd 0 tied
Vcmf cmftest 0 dc 0 ac 1
Ccmf xcmforward.xamp.xdut.vctrl cmftest 1

* common-mode loop, feedback part: both outputs driven through 1 F
Xcmfeedback cbp cbn cbop cbon dac dac amp rst vcm vbn vbp pd vdd 0 tied
Vcmb cmbtest 0 dc 0 ac 1
Ccmbp cbop cmbtest 1
Ccmbn cbon cmbtest 1

* differential steps on the DAC levels of 5 mV, then 46.9 mV for 0.375 V at the output
* The Cf ties are weakened so that they do not droop the step, which leaves the operating
* point unchanged, so this copy also gives the operating point with the ties.
Vstepsource stepsource 0 pwl(0 0 20n 0 20.05n {stepsmall} 120n {stepsmall} 120.05n 0 220n 0 220.05n {steplarge})
Estepp stepdacp dac stepsource 0 0.5
Estepn stepdacn dac stepsource 0 -0.5
Xstep stp stn stop ston stepdacp stepdacn amp rst vcm vbn vbp pd vdd 0 tied tiescale={tie}

* switched copy without ties, on its own bias generator so its CMFB kicks stay local
* Bench switches stand in for the top-plate switches and reset the top plates to vcm.
Xbiasswitched pd vbnswitched vbpswitched vdd 0 newdip_bias
Vsample samplesource 0 pulse({vdd} 0 15n 50p 50p 84.95n 100n)
Rsample samplesource sample 50
Vsampleb samplebsource 0 pulse(0 {vdd} 15n 50p 50p 84.95n 100n)
Rsampleb samplebsource sampleb 50
Vrstclock rstclocksource 0 pulse({vdd} 0 42.5n 50p 50p 54.95n 100n)
Rrstclock rstclocksource rstclock 50
Vampclock ampclocksource 0 pulse(0 {vdd} 45n 50p 50p 52.45n 100n)
Rampclock ampclocksource ampclock 50
Xswitched swp swn swop swon dac dac ampclock rstclock vcm vbnswitched vbpswitched pd vdd 0 loaded
XMtopp swp sample vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMtoppb vcm sampleb swp vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMtopn swn sample vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMtopnb vcm sampleb swn vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1

.nodeset v(fwdop)={vcm} v(fwdon)={vcm} v(fbop)={vcm} v(fbon)={vcm} v(cfop)={vcm} v(cfon)={vcm}
.nodeset v(cbop)={vcm} v(cbon)={vcm} v(stop)={vcm} v(ston)={vcm} v(swop)={vcm} v(swon)={vcm}

.save v(stop) v(ston) v(swop) v(swon)
.save v(fwdop) v(fwdon) v(xforward.xamp.xdut.sump) v(xforward.xamp.xdut.sumn)
.save v(fbop) v(fbon) v(xfeedback.xamp.xdut.sump) v(xfeedback.xamp.xdut.sumn)
.save v(cfop) v(cfon) v(xcmforward.xamp.xdut.vctrl) v(cbop) v(cbon) v(xcmfeedback.xamp.xdut.vctrl)

.control
echo "loop: operating point"
op
let vout_cm_op = (v(stop) + v(ston)) / 2
let vout_diff_op_mv = (v(stop) - v(ston)) * 1e3
print vout_cm_op vout_diff_op_mv

echo "loop: small-signal loop gains"
ac dec 40 1k 3g
let forward = (v(fwdop) - v(fwdon)) / (v(xforward.xamp.xdut.sump) - v(xforward.xamp.xdut.sumn))
let feedback = (v(xfeedback.xamp.xdut.sump) - v(xfeedback.xamp.xdut.sumn)) / (v(fbop) - v(fbon))
let loopgain = -forward * feedback
let cmforward = (v(cfop) + v(cfon)) / 2 / v(xcmforward.xamp.xdut.vctrl)
let cmfeedback = v(xcmfeedback.xamp.xdut.vctrl) / ((v(cbop) + v(cbon)) / 2)
let cmloop = -cmforward * cmfeedback
let loop_db = db(loopgain)
let loop_deg = 180 * cph(loopgain) / pi
let cmloop_db = db(cmloop)
let cmloop_deg = 180 * cph(cmloop) / pi
let forward_db = db(forward)
let feedback_db = db(feedback)
meas ac beta_fu when loop_db=0
meas ac loop_phase find loop_deg when loop_db=0
meas ac cm_fu when cmloop_db=0
meas ac cmloop_phase find cmloop_deg when cmloop_db=0
meas ac open_loop_db find forward_db at=1k
meas ac feedback_db_10meg find feedback_db at=10meg
let pm_deg = 180 + loop_phase
let cm_pm_deg = 180 + cmloop_phase
let beta_fu_mhz = beta_fu / 1e6
let cm_fu_mhz = cm_fu / 1e6
let beta = 10^(feedback_db_10meg / 20)
let dc_loop_gain_db = open_loop_db + feedback_db_10meg
print pm_deg cm_pm_deg beta_fu_mhz cm_fu_mhz dc_loop_gain_db open_loop_db beta

echo "loop: steps and switched conversions"

* Shrink the 1 F coupling capacitors, which only serve the .ac and stall the time step.
alter cfwdp = 1e-15
alter cfwdn = 1e-15
alter cfbp = 1e-15
alter cfbn = 1e-15
alter ccmf = 1e-15
alter ccmbp = 1e-15
alter ccmbn = 1e-15
tran 0.1n 600n
let outstep = v(stop) - v(ston)
let outcm = (v(swop) + v(swon)) / 2
meas tran step_before find outstep at=19n
meas tran step_final find outstep at=70n
meas tran step_peak min outstep from=20n to=70n
meas tran large_before find outstep at=219n
meas tran large_at_50ns find outstep at=270n
meas tran cm_end find outcm at=595n
let overshoot_pct = 100 * (step_final - step_peak) / (step_before - step_final)
let step_gain = (step_before - step_final) / 5m
let large_gain = (large_before - large_at_50ns) / 46.875m
let step_error_pct = 100 * (1 - step_gain / 8)
let large_error_pct = 100 * (1 - large_gain / 8)
let vout_cm_tran = cm_end
print overshoot_pct step_error_pct large_error_pct vout_cm_tran
.endc
.end
