Newdip DAC and preamp settling with the latch's clock held low

.include "$ROOT/benches/review/fixture_circuit.inc"
.include "$ROOT/tests/cases/settling_sources.inc"

* Preamp and latch on the top plates
* The latch's clock stays low, so its reset kicks nothing back through the preamp and the
* top plates and preamp outputs move only with the DAC.
xpreamp topn topp prep pren vbp pd vdd 0 newdip_preamp
xlatch prep pren 0 compp compn vdd 0 newdip_strongarm
.ic v(compp)=0 v(compn)={vdd}

.save v(topp) v(topn) v(prep) v(pren) v(dacn1) v(dacn2) v(vdd)

.control

* Set this bench's own tolerance and step
* 0.1 LSB is 1.9 mV at the top plates and about 10 mV at the preamp's output, against the
* 0.6 mV that the project's reltol of 1e-3 allows on a 0.6 V node.
option reltol=1e-4
* Start from power-on with every node at zero
tran 10p 922.5n 0 50p uic

* Write the top plates, the preamp's output and two DAC pins
let top_plates = v(topn) - v(topp)
let preamp_out = v(prep) - v(pren)
set wr_singlescale
wrdata settling_wave.txt top_plates preamp_out v(dacn1) v(dacn2) v(vdd)
echo "settling: wrote the waveforms"
rusage totalcputime
.endc
.end
