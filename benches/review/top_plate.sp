Newdip small-signal attenuation at the top plates

* Supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}

* Controls as in a search: switches open, drivers off, amplifier in reset, strobe low
vsample sample 0 0
ven en 0 0
vamp amp 0 0
vreset reset 0 {vdd}
vstrobe strobe 0 0
vbits bits 0 0

* Bottom plates driven differentially in place of the DAC drivers
vbottomp bottomp 0 dc {vcm} ac 0.5
vbottomn bottomn 0 dc {vcm} ac -0.5

* Sampling network with both sides' bottom plates on the drives
xboot vcm vcm bottomp bottomp bottomp bottomp bottomp bottomp bottomn bottomn bottomn bottomn bottomn bottomn
+ topp topn vcm sample vdd vss newdip_bootstrap
xcdac bottomp bottomp bottomp bottomp bottomp bottomp bottomn bottomn bottomn bottomn bottomn bottomn topp topn
+ bits bits bits bits bits bits bits bits bits bits bits en vrefp vrefn vss newdip_cdac

* Comparator and amplifier on the top plates, as in the stage
xpreamp topn topp prep pren vbp pd vdd vss newdip_preamp
xlatch prep pren strobe compp compn vdd vss newdip_strongarm
xresamp topp topn resp resn amp reset vcm vbn vbp pd vdd vss newdip_resamp
xbias pd vbn vbp vdd vss newdip_bias

* Hold the floating top plates at vcm for the operating point only
rtopp topp vcm 10meg
rtopn topn vcm 10meg

.ic v(compp)=0 v(compn)={vdd}

.control
set num_threads=1

* Print the operating point of the top plates
op
let top_cm_v = (v(topp) + v(topn)) / 2
print top_cm_v

* Take the top plates' share of the bottom plates' step
ac dec 20 1e6 1e9
let ratio = mag(v(topp) - v(topn))
meas ac attenuation find ratio at=30e6
meas ac attenuation_10meg find ratio at=10e6
meas ac attenuation_100meg find ratio at=100e6
let cp_ff = 480 * (1 / attenuation - 1)
print attenuation attenuation_10meg attenuation_100meg cp_ff
.endc

.end
