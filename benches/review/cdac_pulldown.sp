Newdip CDAC pull-down current against finger width

* One group 1 pull-down stack, the enable device under the data device, drawn four ways:
* one finger of 13 um as in the schematic, then 2, 5 and 10 fingers of the same total width.
* Gates at vdd, enable source at vrefn, data drain at 0.65 V, the middle of the MSB plate's fall.
vgate gate 0 {vdd}
vlow low 0 {vrefn}
vdrain1 drain1 0 0.65
vdrain2 drain2 0 0.65
vdrain5 drain5 0 0.65
vdrain10 drain10 0 0.65

* One finger of 13 um
xe1 mid1 gate low 0 sg13_lv_nmos w=13u l=0.13u ng=1 m=1
xd1 drain1 gate mid1 0 sg13_lv_nmos w=13u l=0.13u ng=1 m=1

* Two fingers of 6.5 um
xe2a mid2 gate low 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1
xe2b mid2 gate low 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1
xd2a drain2 gate mid2 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1
xd2b drain2 gate mid2 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 m=1

* Five fingers of 2.6 um
xe5a mid5 gate low 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xe5b mid5 gate low 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xe5c mid5 gate low 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xe5d mid5 gate low 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xe5e mid5 gate low 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xd5a drain5 gate mid5 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xd5b drain5 gate mid5 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xd5c drain5 gate mid5 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xd5d drain5 gate mid5 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
xd5e drain5 gate mid5 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1

* Ten fingers of 1.3 um
xe10a mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10b mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10c mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10d mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10e mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10f mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10g mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10h mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10i mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xe10j mid10 gate low 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10a drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10b drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10c drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10d drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10e drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10f drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10g drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10h drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10i drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xd10j drain10 gate mid10 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1

.control
op
let one_finger_ua = -i(vdrain1) * 1e6
let two_fingers_ua = -i(vdrain2) * 1e6
let five_fingers_ua = -i(vdrain5) * 1e6
let ten_fingers_ua = -i(vdrain10) * 1e6
print one_finger_ua two_fingers_ua five_fingers_ua ten_fingers_ua
.endc
.end
