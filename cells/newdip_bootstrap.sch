v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vinp}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vinn}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=botp1}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=botp2}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=botp3}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=botp4}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=botp5}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=botp6}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=botn1}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=botn2}
C {iopin.sym} -600 0 0 0 {name=p11 lab=botn3}
C {iopin.sym} -600 40 0 0 {name=p12 lab=botn4}
C {iopin.sym} -600 80 0 0 {name=p13 lab=botn5}
C {iopin.sym} -600 120 0 0 {name=p14 lab=botn6}
C {iopin.sym} -600 160 0 0 {name=p15 lab=topp}
C {iopin.sym} -600 200 0 0 {name=p16 lab=topn}
C {iopin.sym} -600 240 0 0 {name=p17 lab=vcm}
C {ipin.sym} -600 280 0 0 {name=p18 lab=sample}
C {iopin.sym} -600 320 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 360 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -970 0 0 {name=l21 lab=sample_bar}
C {lab_pin.sym} -20 -1000 0 0 {name=l22 lab=sample}
C {lab_pin.sym} 20 -1030 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -1000 0 0 {name=l24 lab=vdd}
T {input buffer, holds the top booster, small so its input edge kicks sample_bar under 0.1 V} 40 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l25 lab=sample_bar}
C {lab_pin.sym} -20 -800 0 0 {name=l26 lab=sample}
C {lab_pin.sym} 20 -770 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -800 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1000 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -970 0 0 {name=l29 lab=top_track}
C {lab_pin.sym} 180 -1000 0 0 {name=l30 lab=sample_bar}
C {lab_pin.sym} 220 -1030 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -1000 0 0 {name=l32 lab=vdd}
T {starts the top booster, narrow so top_track is not kicked past a rail} 240 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=MNB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l33 lab=top_track}
C {lab_pin.sym} 180 -800 0 0 {name=l34 lab=sample_bar}
C {lab_pin.sym} 220 -770 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 -800 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -970 0 0 {name=l37 lab=delay_true}
C {lab_pin.sym} 380 -1000 0 0 {name=l38 lab=sample_bar}
C {lab_pin.sym} 420 -1030 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -1000 0 0 {name=l40 lab=vdd}
T {weak, sets the segment delay with CD} 440 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l41 lab=delay_true}
C {lab_pin.sym} 380 -800 0 0 {name=l42 lab=sample_bar}
C {lab_pin.sym} 420 -770 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 -800 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -970 0 0 {name=l45 lab=hold}
C {lab_pin.sym} 580 -1000 0 0 {name=l46 lab=delay_true}
C {lab_pin.sym} 620 -1030 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 -1000 0 0 {name=l48 lab=vdd}
T {holds both segment boosters} 640 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l49 lab=hold}
C {lab_pin.sym} 580 -800 0 0 {name=l50 lab=delay_true}
C {lab_pin.sym} 620 -770 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 -800 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -970 0 0 {name=l53 lab=track}
C {lab_pin.sym} 780 -1000 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 820 -1030 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -1000 0 0 {name=l56 lab=vdd}
T {starts the segment boosters after the pull-downs are off} 840 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l57 lab=track}
C {lab_pin.sym} 780 -800 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 820 -770 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 -800 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MPF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -970 0 0 {name=l61 lab=late_hold}
C {lab_pin.sym} 980 -1000 0 0 {name=l62 lab=track}
C {lab_pin.sym} 1020 -1030 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -1000 0 0 {name=l64 lab=vdd}
T {weak, keeps the segment boost bases low until the gates rise, delay from CF} 1040 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 0 {name=l65 lab=late_hold}
C {lab_pin.sym} 980 -800 0 0 {name=l66 lab=track}
C {lab_pin.sym} 1020 -770 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 -800 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MPG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -970 0 0 {name=l69 lab=top_late_hold}
C {lab_pin.sym} 1180 -1000 0 0 {name=l70 lab=top_track}
C {lab_pin.sym} 1220 -1030 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -1000 0 0 {name=l72 lab=vdd}
T {weak, keeps the top boost base low until its gate rises, delay from CG} 1240 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l73 lab=top_late_hold}
C {lab_pin.sym} 1180 -800 0 0 {name=l74 lab=top_track}
C {lab_pin.sym} 1220 -770 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 -800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=CD model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l77 lab=delay_true}
C {lab_pin.sym} 1400 -770 0 0 {name=l78 lab=vss}
T {delay load, 18 fF, also damps the kick from D} 1420 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CBT model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l79 lab=boost_top}
C {lab_pin.sym} 0 2630 0 0 {name=l80 lab=base_top}
T {top booster cap, 200 fF for 0.85 of vdd on the top-switch gates} 20 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MCT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l81 lab=boost_top}
C {lab_pin.sym} 180 2600 0 0 {name=l82 lab=gate_top}
C {lab_pin.sym} 220 2570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 2600 0 0 {name=l84 lab=boost_top}
T {recharges the boost cap in hold} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l85 lab=gate_top}
C {lab_pin.sym} 380 2600 0 0 {name=l86 lab=pass_gate_top}
C {lab_pin.sym} 420 2570 0 0 {name=l87 lab=boost_top}
C {lab_pin.sym} 420 2600 0 0 {name=l88 lab=boost_top}
T {passes boost to the gate} 440 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MUT l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=l89 lab=pass_gate_top}
C {lab_pin.sym} 580 2600 0 0 {name=l90 lab=gate_top}
C {lab_pin.sym} 620 2570 0 0 {name=l91 lab=boost_top}
C {lab_pin.sym} 620 2600 0 0 {name=l92 lab=boost_top}
T {weak pass-gate pull-up} 640 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MIT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l93 lab=base_top}
C {lab_pin.sym} 780 2600 0 0 {name=l94 lab=gate_top}
C {lab_pin.sym} 820 2630 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 820 2600 0 0 {name=l96 lab=vss}
T {takes the boost base to the input} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MKT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l97 lab=pass_gate_top}
C {lab_pin.sym} 980 2600 0 0 {name=l98 lab=gate_top}
C {lab_pin.sym} 1020 2630 0 0 {name=l99 lab=base_top}
C {lab_pin.sym} 1020 2600 0 0 {name=l100 lab=vss}
T {holds the pass gate at the input} 1040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MSTT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l101 lab=pass_gate_top}
C {lab_pin.sym} 1180 2600 0 0 {name=l102 lab=top_track}
C {lab_pin.sym} 1220 2630 0 0 {name=l103 lab=base_top}
C {lab_pin.sym} 1220 2600 0 0 {name=l104 lab=vss}
T {starts the pass gate} 1240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MBT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l105 lab=base_top}
C {lab_pin.sym} 180 3000 0 0 {name=l106 lab=sample_bar}
C {lab_pin.sym} 220 3030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l108 lab=vss}
T {grounds the boost base in hold, 3u keeps it within 0.1 V of vss} 240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=MHT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l109 lab=base_top}
C {lab_pin.sym} 980 3000 0 0 {name=l110 lab=top_late_hold}
C {lab_pin.sym} 1020 3030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l112 lab=vss}
T {holds the base low while the gate charges, 3u as MHp} 1040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MRT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l113 lab=gate_top}
C {lab_pin.sym} 380 3000 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 420 3030 0 0 {name=l115 lab=pulldown_top}
C {lab_pin.sym} 420 3000 0 0 {name=l116 lab=vss}
T {protects the pull-down from the boosted gate} 440 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l117 lab=pulldown_top}
C {lab_pin.sym} 580 3000 0 0 {name=l118 lab=sample_bar}
C {lab_pin.sym} 620 3030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 3000 0 0 {name=l120 lab=vss}
T {gate pull-down, 1u so its edge does not kick the gate below vss} 640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1000 0 0 {name=MTp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 0 {name=l123 lab=topp}
C {lab_pin.sym} 1380 -1000 0 0 {name=l124 lab=gate_top}
C {lab_pin.sym} 1420 -970 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 1420 -1000 0 0 {name=l126 lab=vss}
T {top switch, boosted, linear near vcm} 1440 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 0 0 {name=MTn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MTp: top switch, boosted, linear near vcm} 1640 -1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -1030 0 0 {name=l127 lab=topn}
C {lab_pin.sym} 1580 -1000 0 0 {name=l128 lab=gate_top}
C {lab_pin.sym} 1620 -970 0 0 {name=l129 lab=vcm}
C {lab_pin.sym} 1620 -1000 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CBp model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l131 lab=boost_p}
C {lab_pin.sym} 0 30 0 0 {name=l132 lab=base_p}
T {segment booster cap, 500 fF for 0.88 of vdd on the gate} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l133 lab=boost_p}
C {lab_pin.sym} 180 0 0 0 {name=l134 lab=gate_p}
C {lab_pin.sym} 220 -30 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l136 lab=boost_p}
T {recharges the boost cap in hold} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l137 lab=gate_p}
C {lab_pin.sym} 380 0 0 0 {name=l138 lab=pass_gate_p}
C {lab_pin.sym} 420 -30 0 0 {name=l139 lab=boost_p}
C {lab_pin.sym} 420 0 0 0 {name=l140 lab=boost_p}
T {passes boost to the gate} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MUp l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l141 lab=pass_gate_p}
C {lab_pin.sym} 580 0 0 0 {name=l142 lab=gate_p}
C {lab_pin.sym} 620 -30 0 0 {name=l143 lab=boost_p}
C {lab_pin.sym} 620 0 0 0 {name=l144 lab=boost_p}
T {weak pass-gate pull-up} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l145 lab=base_p}
C {lab_pin.sym} 780 0 0 0 {name=l146 lab=gate_p}
C {lab_pin.sym} 820 30 0 0 {name=l147 lab=vinp}
C {lab_pin.sym} 820 0 0 0 {name=l148 lab=vss}
T {takes the boost base to the input} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MKp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l149 lab=pass_gate_p}
C {lab_pin.sym} 980 0 0 0 {name=l150 lab=gate_p}
C {lab_pin.sym} 1020 30 0 0 {name=l151 lab=base_p}
C {lab_pin.sym} 1020 0 0 0 {name=l152 lab=vss}
T {holds the pass gate at the input} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSTp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l153 lab=pass_gate_p}
C {lab_pin.sym} 1180 0 0 0 {name=l154 lab=track}
C {lab_pin.sym} 1220 30 0 0 {name=l155 lab=base_p}
C {lab_pin.sym} 1220 0 0 0 {name=l156 lab=vss}
T {starts the pass gate} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l157 lab=base_p}
C {lab_pin.sym} 180 400 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 220 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l160 lab=vss}
T {grounds the boost base in hold} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MHp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l161 lab=base_p}
C {lab_pin.sym} 980 400 0 0 {name=l162 lab=late_hold}
C {lab_pin.sym} 1020 430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l164 lab=vss}
T {holds the base low while the gate charges} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l165 lab=gate_p}
C {lab_pin.sym} 380 400 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l167 lab=pulldown_p}
C {lab_pin.sym} 420 400 0 0 {name=l168 lab=vss}
T {protects the pull-down from the boosted gate} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l169 lab=stack_p}
C {lab_pin.sym} 580 400 0 0 {name=l170 lab=hold}
C {lab_pin.sym} 620 430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l172 lab=vss}
T {gate pull-down, lower half of a NAND of hold and late_hold} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MSp1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l175 lab=botp1}
C {lab_pin.sym} 1180 700 0 0 {name=l176 lab=gate_p}
C {lab_pin.sym} 1220 730 0 0 {name=l177 lab=vinp}
C {lab_pin.sym} 1220 700 0 0 {name=l178 lab=vss}
T {segment, 16 of 32 units of width} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MSp2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l179 lab=botp2}
C {lab_pin.sym} 1380 700 0 0 {name=l180 lab=gate_p}
C {lab_pin.sym} 1420 730 0 0 {name=l181 lab=vinp}
C {lab_pin.sym} 1420 700 0 0 {name=l182 lab=vss}
T {segment, 8 of 32 units of width} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MSp3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l183 lab=botp3}
C {lab_pin.sym} 1580 700 0 0 {name=l184 lab=gate_p}
C {lab_pin.sym} 1620 730 0 0 {name=l185 lab=vinp}
C {lab_pin.sym} 1620 700 0 0 {name=l186 lab=vss}
T {segment, 4 of 32 units of width} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MSp4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l187 lab=botp4}
C {lab_pin.sym} 1780 700 0 0 {name=l188 lab=gate_p}
C {lab_pin.sym} 1820 730 0 0 {name=l189 lab=vinp}
C {lab_pin.sym} 1820 700 0 0 {name=l190 lab=vss}
T {segment, 2 of 32 units of width} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MSp5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l191 lab=botp5}
C {lab_pin.sym} 1980 700 0 0 {name=l192 lab=gate_p}
C {lab_pin.sym} 2020 730 0 0 {name=l193 lab=vinp}
C {lab_pin.sym} 2020 700 0 0 {name=l194 lab=vss}
T {segment, 1 of 32 units of width} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MSp6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l195 lab=botp6}
C {lab_pin.sym} 2180 700 0 0 {name=l196 lab=gate_p}
C {lab_pin.sym} 2220 730 0 0 {name=l197 lab=vinp}
C {lab_pin.sym} 2220 700 0 0 {name=l198 lab=vss}
T {segment, 1 of 32 units of width} 2240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CBn model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {n half, as CBp: segment booster cap, 500 fF for 0.88 of vdd on the gate} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l199 lab=boost_n}
C {lab_pin.sym} 0 1230 0 0 {name=l200 lab=base_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n half, as MCp: recharges the boost cap in hold} 240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1230 0 0 {name=l201 lab=boost_n}
C {lab_pin.sym} 180 1200 0 0 {name=l202 lab=gate_n}
C {lab_pin.sym} 220 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l204 lab=boost_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n half, as MPp: passes boost to the gate} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1230 0 0 {name=l205 lab=gate_n}
C {lab_pin.sym} 380 1200 0 0 {name=l206 lab=pass_gate_n}
C {lab_pin.sym} 420 1170 0 0 {name=l207 lab=boost_n}
C {lab_pin.sym} 420 1200 0 0 {name=l208 lab=boost_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MUn l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n half, as MUp: weak pass-gate pull-up} 640 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1230 0 0 {name=l209 lab=pass_gate_n}
C {lab_pin.sym} 580 1200 0 0 {name=l210 lab=gate_n}
C {lab_pin.sym} 620 1170 0 0 {name=l211 lab=boost_n}
C {lab_pin.sym} 620 1200 0 0 {name=l212 lab=boost_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MIn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MIp: takes the boost base to the input} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l213 lab=base_n}
C {lab_pin.sym} 780 1200 0 0 {name=l214 lab=gate_n}
C {lab_pin.sym} 820 1230 0 0 {name=l215 lab=vinn}
C {lab_pin.sym} 820 1200 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MKn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MKp: holds the pass gate at the input} 1040 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l217 lab=pass_gate_n}
C {lab_pin.sym} 980 1200 0 0 {name=l218 lab=gate_n}
C {lab_pin.sym} 1020 1230 0 0 {name=l219 lab=base_n}
C {lab_pin.sym} 1020 1200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSTn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSTp: starts the pass gate} 1240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l221 lab=pass_gate_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l222 lab=track}
C {lab_pin.sym} 1220 1230 0 0 {name=l223 lab=base_n}
C {lab_pin.sym} 1220 1200 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MBn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MBp: grounds the boost base in hold} 240 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1570 0 0 {name=l225 lab=base_n}
C {lab_pin.sym} 180 1600 0 0 {name=l226 lab=hold}
C {lab_pin.sym} 220 1630 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MHn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MHp: holds the base low while the gate charges} 1040 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1570 0 0 {name=l229 lab=base_n}
C {lab_pin.sym} 980 1600 0 0 {name=l230 lab=late_hold}
C {lab_pin.sym} 1020 1630 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MRn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MRp: protects the pull-down from the boosted gate} 440 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l233 lab=gate_n}
C {lab_pin.sym} 380 1600 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 420 1630 0 0 {name=l235 lab=pulldown_n}
C {lab_pin.sym} 420 1600 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MOn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MOp: gate pull-down, lower half of a NAND of hold and late_hold} 640 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 0 {name=l237 lab=stack_n}
C {lab_pin.sym} 580 1600 0 0 {name=l238 lab=hold}
C {lab_pin.sym} 620 1630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MSn1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp1: segment, 16 of 32 units of width} 1240 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1870 0 0 {name=l243 lab=botn1}
C {lab_pin.sym} 1180 1900 0 0 {name=l244 lab=gate_n}
C {lab_pin.sym} 1220 1930 0 0 {name=l245 lab=vinn}
C {lab_pin.sym} 1220 1900 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MSn2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp2: segment, 8 of 32 units of width} 1440 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1870 0 0 {name=l247 lab=botn2}
C {lab_pin.sym} 1380 1900 0 0 {name=l248 lab=gate_n}
C {lab_pin.sym} 1420 1930 0 0 {name=l249 lab=vinn}
C {lab_pin.sym} 1420 1900 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MSn3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp3: segment, 4 of 32 units of width} 1640 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1870 0 0 {name=l251 lab=botn3}
C {lab_pin.sym} 1580 1900 0 0 {name=l252 lab=gate_n}
C {lab_pin.sym} 1620 1930 0 0 {name=l253 lab=vinn}
C {lab_pin.sym} 1620 1900 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MSn4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp4: segment, 2 of 32 units of width} 1840 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1870 0 0 {name=l255 lab=botn4}
C {lab_pin.sym} 1780 1900 0 0 {name=l256 lab=gate_n}
C {lab_pin.sym} 1820 1930 0 0 {name=l257 lab=vinn}
C {lab_pin.sym} 1820 1900 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MSn5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp5: segment, 1 of 32 units of width} 2040 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1870 0 0 {name=l259 lab=botn5}
C {lab_pin.sym} 1980 1900 0 0 {name=l260 lab=gate_n}
C {lab_pin.sym} 2020 1930 0 0 {name=l261 lab=vinn}
C {lab_pin.sym} 2020 1900 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1900 0 0 {name=MSn6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n half, as MSp6: segment, 1 of 32 units of width} 2240 1820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 1870 0 0 {name=l263 lab=botn6}
C {lab_pin.sym} 2180 1900 0 0 {name=l264 lab=gate_n}
C {lab_pin.sym} 2220 1930 0 0 {name=l265 lab=vinn}
C {lab_pin.sym} 2220 1900 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 -800 0 0 {name=CF model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 0 {name=ln1 lab=late_hold}
C {lab_pin.sym} 1600 -770 0 0 {name=ln2 lab=vss}
T {delay load of late_hold, 18 fF, damps the kicks from F and the base holds} 1620 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -800 0 0 {name=CG model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -830 0 0 {name=ln3 lab=top_late_hold}
C {lab_pin.sym} 1800 -770 0 0 {name=ln4 lab=vss}
T {delay load of top_late_hold, 13 fF, damps the kicks from G and MHT} 1820 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MLp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=ln5 lab=pulldown_p}
C {lab_pin.sym} 2580 400 0 0 {name=ln6 lab=late_hold}
C {lab_pin.sym} 2620 430 0 0 {name=ln7 lab=stack_p}
C {lab_pin.sym} 2620 400 0 0 {name=ln8 lab=vss}
T {upper half of the pull-down NAND, opens the gate discharge only after late_hold, once the base has taken the gate down to vdd} 2640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MQp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=ln9 lab=pulldown_p}
C {lab_pin.sym} 2780 400 0 0 {name=ln10 lab=hold}
C {lab_pin.sym} 2820 370 0 0 {name=ln11 lab=vdd}
C {lab_pin.sym} 2820 400 0 0 {name=ln12 lab=vdd}
T {holds the pull-down node at vdd in track, so MRp sees at most vin} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MWp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=ln13 lab=pulldown_p}
C {lab_pin.sym} 2980 400 0 0 {name=ln14 lab=late_hold}
C {lab_pin.sym} 3020 370 0 0 {name=ln15 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=ln16 lab=vdd}
T {holds the pull-down node at vdd until late_hold rises} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MLn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=ln17 lab=pulldown_n}
C {lab_pin.sym} 2580 1600 0 0 {name=ln18 lab=late_hold}
C {lab_pin.sym} 2620 1630 0 0 {name=ln19 lab=stack_n}
C {lab_pin.sym} 2620 1600 0 0 {name=ln20 lab=vss}
T {n half, as MLp: upper half of the pull-down NAND, opens the gate discharge only after late_hold, once the base has taken the gate down to vdd} 2640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=MQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 0 0 {name=ln21 lab=pulldown_n}
C {lab_pin.sym} 2780 1600 0 0 {name=ln22 lab=hold}
C {lab_pin.sym} 2820 1570 0 0 {name=ln23 lab=vdd}
C {lab_pin.sym} 2820 1600 0 0 {name=ln24 lab=vdd}
T {n half, as MQp: holds the pull-down node at vdd in track, so MRp sees at most vin} 2840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1600 0 0 {name=MWn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 0 {name=ln25 lab=pulldown_n}
C {lab_pin.sym} 2980 1600 0 0 {name=ln26 lab=late_hold}
C {lab_pin.sym} 3020 1570 0 0 {name=ln27 lab=vdd}
C {lab_pin.sym} 3020 1600 0 0 {name=ln28 lab=vdd}
T {n half, as MWp: holds the pull-down node at vdd until late_hold rises} 3040 1540 0 0 0.2 0.2 {}
