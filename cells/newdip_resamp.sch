v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue amplifier} -1200 -700 0 0 0.6 0.6 {}
C {ipin.sym} -1200 -400 0 0 {name=p900 lab=inp}
C {ipin.sym} -1200 -360 0 0 {name=p901 lab=inn}
C {opin.sym} -1200 -320 0 0 {name=p902 lab=outp}
C {opin.sym} -1200 -280 0 0 {name=p903 lab=outn}
C {ipin.sym} -1200 -240 0 0 {name=p904 lab=amp}
C {ipin.sym} -1200 -200 0 0 {name=p905 lab=rst}
C {ipin.sym} -1200 -160 0 0 {name=p906 lab=vcm}
C {ipin.sym} -1200 -120 0 0 {name=p907 lab=vbn}
C {ipin.sym} -1200 -80 0 0 {name=p908 lab=vbp}
C {ipin.sym} -1200 -40 0 0 {name=p909 lab=pd}
C {iopin.sym} -1200 0 0 0 {name=p910 lab=vdd}
C {iopin.sym} -1200 40 0 0 {name=p911 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 20 um^2 for 1.2 mV sigma} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sump}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 20 um^2 for 1.2 mV sigma} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fold2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sumn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 15 fingers of the vbn diode, 130 uA at its low drain voltage} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tailcut}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tailcut}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding source, 11 fingers of the vbp diode, 104 uA at its low drain voltage} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=fold1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding source, 11 fingers of the vbp diode, 104 uA at its low drain voltage} 2040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=fold2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folded cascode, 40 uA at 0.25 V below vdd} 2440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=mid1}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=vcasp}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=fold1}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folded cascode, 40 uA at 0.25 V below vdd} 2840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=mid2}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=vcasp}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=fold2}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first-stage load, diode for common mode through R and C} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=sink1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=cmsense}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=sinkcut}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first-stage load, diode for common mode through R and C} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=sink2}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=cmsense}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=sinkcut}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=sinkcut}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R1 w=0.5u l=338u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {common-mode sense, 1 Mohm keeps the first-stage gain} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=mid1}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=cmsense}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=R2 w=0.5u l=338u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {common-mode sense, 1 Mohm keeps the first-stage gain} 1640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 0 {name=l47 lab=mid2}
C {lab_pin.sym} 1600 330 0 0 {name=l48 lab=cmsense}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {20 fF, bypass for the common-mode sense} 2040 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 270 0 0 {name=l49 lab=mid1}
C {lab_pin.sym} 2000 330 0 0 {name=l50 lab=cmsense}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {20 fF, bypass for the common-mode sense} 2440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 270 0 0 {name=l51 lab=mid2}
C {lab_pin.sym} 2400 330 0 0 {name=l52 lab=cmsense}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M12 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first-stage load cascode, gate at vcm, for gain} 2840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 0 {name=l53 lab=mid1}
C {lab_pin.sym} 2780 300 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 2820 330 0 0 {name=l55 lab=sink1}
C {lab_pin.sym} 2820 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first-stage load cascode, gate at vcm, for gain} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=mid2}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=sink2}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/1u diode at 10 uA, folding node 0.25 V below vdd} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l61 lab=vcasp}
C {lab_pin.sym} 380 600 0 0 {name=l62 lab=vcasp}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the vbn diode, 10 uA} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=vcasp}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 820 630 0 0 {name=l67 lab=biascut}
C {lab_pin.sym} 820 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=biascut}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=pdb}
C {lab_pin.sym} 1220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M17 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver, 2x the first-stage load, 80 uA for the second pole} 1640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l73 lab=casc_p}
C {lab_pin.sym} 1580 600 0 0 {name=l74 lab=mid2}
C {lab_pin.sym} 1620 630 0 0 {name=l75 lab=outcut}
C {lab_pin.sym} 1620 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M18 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output driver, 2x the first-stage load, 80 uA for the second pole} 2040 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l77 lab=casc_n}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=mid1}
C {lab_pin.sym} 2020 630 0 0 {name=l79 lab=outcut}
C {lab_pin.sym} 2020 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M19 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output cascode, gate at vcm, wide for the output swing} 2440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 570 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 2380 600 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 2420 630 0 0 {name=l83 lab=casc_p}
C {lab_pin.sym} 2420 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M20 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output cascode, gate at vcm, wide for the output swing} 2840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2780 600 0 0 {name=l86 lab=vcm}
C {lab_pin.sym} 2820 630 0 0 {name=l87 lab=casc_n}
C {lab_pin.sym} 2820 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M21 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=outcut}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=pdb}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M22 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output load, 4 fingers of the vbp diode} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 380 900 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 420 870 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M23 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output load set by the CMFB, 4 fingers of the vbp diode} 840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 930 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 780 900 0 0 {name=l98 lab=vctrl}
C {lab_pin.sym} 820 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M24 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output load, 4 fingers of the vbp diode} 1240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 930 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 1180 900 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 1220 870 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M25 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output load set by the CMFB, 4 fingers of the vbp diode} 1640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 1580 900 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 1620 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the output loads off in power-down} 2040 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 930 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 1980 900 0 0 {name=l110 lab=pdb}
C {lab_pin.sym} 2020 870 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Miller capacitor, 150 fF, sets beta f_u near 50 MHz} 2440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 870 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 2400 930 0 0 {name=l114 lab=zero_p}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Miller capacitor, 150 fF, sets beta f_u near 50 MHz} 2840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 870 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 2800 930 0 0 {name=l116 lab=zero_n}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R3 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor, about 1/gm of the driver} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l117 lab=zero_p}
C {lab_pin.sym} 0 1230 0 0 {name=l118 lab=mid2}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R4 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor, about 1/gm of the driver} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l119 lab=zero_n}
C {lab_pin.sym} 400 1230 0 0 {name=l120 lab=mid1}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C5 model=cap_cmim w=3.11u l=3.11u m=4 spiceprefix=X}
T {Cf, 4 Cu of 15 fF} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l121 lab=sump}
C {lab_pin.sym} 800 1230 0 0 {name=l122 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C6 model=cap_cmim w=3.11u l=3.11u m=4 spiceprefix=X}
T {Cf, 4 Cu of 15 fF} 1240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l123 lab=sumn}
C {lab_pin.sym} 1200 1230 0 0 {name=l124 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing-node switch, wide for 0.4 V of drive at cold} 1640 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l125 lab=inp}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 lab=amp}
C {lab_pin.sym} 1620 1230 0 0 {name=l127 lab=sump}
C {lab_pin.sym} 1620 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M28 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {summing-node switch, wide for 0.4 V of drive at cold} 2040 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1230 0 0 {name=l129 lab=sump}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 lab=ampb}
C {lab_pin.sym} 2020 1170 0 0 {name=l131 lab=inp}
C {lab_pin.sym} 2020 1200 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {summing-node switch, wide for 0.4 V of drive at cold} 2440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1170 0 0 {name=l133 lab=inn}
C {lab_pin.sym} 2380 1200 0 0 {name=l134 lab=amp}
C {lab_pin.sym} 2420 1230 0 0 {name=l135 lab=sumn}
C {lab_pin.sym} 2420 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M30 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {summing-node switch, wide for 0.4 V of drive at cold} 2840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1230 0 0 {name=l137 lab=sumn}
C {lab_pin.sym} 2780 1200 0 0 {name=l138 lab=ampb}
C {lab_pin.sym} 2820 1170 0 0 {name=l139 lab=inn}
C {lab_pin.sym} 2820 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset to vcm, wide for 0.4 V of gate drive at cold} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l141 lab=sump}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 20 1530 0 0 {name=l143 lab=vcm}
C {lab_pin.sym} 20 1500 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M32 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vcm, wide for 0.4 V of gate drive at cold} 440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 380 1500 0 0 {name=l146 lab=rstb}
C {lab_pin.sym} 420 1470 0 0 {name=l147 lab=sump}
C {lab_pin.sym} 420 1500 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M33 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset to vcm, wide for 0.4 V of gate drive at cold} 840 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 0 {name=l149 lab=sumn}
C {lab_pin.sym} 780 1500 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 820 1530 0 0 {name=l151 lab=vcm}
C {lab_pin.sym} 820 1500 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M34 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vcm, wide for 0.4 V of gate drive at cold} 1240 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l153 lab=vcm}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 lab=rstb}
C {lab_pin.sym} 1220 1470 0 0 {name=l155 lab=sumn}
C {lab_pin.sym} 1220 1500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M35 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output reset to vcm, wide for 0.4 V of gate drive at cold} 1640 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1470 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 1580 1500 0 0 {name=l158 lab=rst}
C {lab_pin.sym} 1620 1530 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 1620 1500 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M36 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset to vcm, wide for 0.4 V of gate drive at cold} 2040 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1530 0 0 {name=l161 lab=vcm}
C {lab_pin.sym} 1980 1500 0 0 {name=l162 lab=rstb}
C {lab_pin.sym} 2020 1470 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 2020 1500 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M37 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output reset to vcm, wide for 0.4 V of gate drive at cold} 2440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1470 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 2380 1500 0 0 {name=l166 lab=rst}
C {lab_pin.sym} 2420 1530 0 0 {name=l167 lab=vcm}
C {lab_pin.sym} 2420 1500 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M38 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset to vcm, wide for 0.4 V of gate drive at cold} 2840 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1530 0 0 {name=l169 lab=vcm}
C {lab_pin.sym} 2780 1500 0 0 {name=l170 lab=rstb}
C {lab_pin.sym} 2820 1470 0 0 {name=l171 lab=outn}
C {lab_pin.sym} 2820 1500 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equalizes the output drivers in reset} 40 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 0 {name=l173 lab=mid1}
C {lab_pin.sym} -20 1800 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 20 1830 0 0 {name=l175 lab=mid2}
C {lab_pin.sym} 20 1800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=C7 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
T {CMFB hold, 100 fF, set to vcm - vbp in reset} 440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1770 0 0 {name=l177 lab=outp}
C {lab_pin.sym} 400 1830 0 0 {name=l178 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=C8 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
T {CMFB hold, 100 fF, set to vcm - vbp in reset} 840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1770 0 0 {name=l179 lab=outn}
C {lab_pin.sym} 800 1830 0 0 {name=l180 lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {refreshes the hold capacitors in reset, complementary} 1240 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l181 lab=vctrl}
C {lab_pin.sym} 1180 1800 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 1220 1830 0 0 {name=l183 lab=vbp}
C {lab_pin.sym} 1220 1800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {refreshes the hold capacitors in reset, complementary} 1640 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1830 0 0 {name=l185 lab=vbp}
C {lab_pin.sym} 1580 1800 0 0 {name=l186 lab=rstb}
C {lab_pin.sym} 1620 1770 0 0 {name=l187 lab=vctrl}
C {lab_pin.sym} 1620 1800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for the complement} 2040 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1830 0 0 {name=l189 lab=pdb}
C {lab_pin.sym} 1980 1800 0 0 {name=l190 lab=pd}
C {lab_pin.sym} 2020 1770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter for the complement} 2440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1770 0 0 {name=l193 lab=pdb}
C {lab_pin.sym} 2380 1800 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 2420 1830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2420 1800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for the complement} 2840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1830 0 0 {name=l197 lab=ampb}
C {lab_pin.sym} 2780 1800 0 0 {name=l198 lab=amp}
C {lab_pin.sym} 2820 1770 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 2820 1800 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter for the complement} 40 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 0 {name=l201 lab=ampb}
C {lab_pin.sym} -20 2100 0 0 {name=l202 lab=amp}
C {lab_pin.sym} 20 2130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for the complement} 440 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2130 0 0 {name=l205 lab=rstb}
C {lab_pin.sym} 380 2100 0 0 {name=l206 lab=rst}
C {lab_pin.sym} 420 2070 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 420 2100 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter for the complement} 840 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2070 0 0 {name=l209 lab=rstb}
C {lab_pin.sym} 780 2100 0 0 {name=l210 lab=rst}
C {lab_pin.sym} 820 2130 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
T {summing-node wire estimate} 1240 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2070 0 0 {name=l213 lab=sump}
C {lab_pin.sym} 1200 2130 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
T {summing-node wire estimate} 1640 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2070 0 0 {name=l215 lab=sumn}
C {lab_pin.sym} 1600 2130 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
T {output wire estimate} 2040 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2070 0 0 {name=l217 lab=outp}
C {lab_pin.sym} 2000 2130 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
T {output wire estimate} 2440 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 2070 0 0 {name=l219 lab=outn}
C {lab_pin.sym} 2400 2130 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
T {first-stage output wire estimate} 2840 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 2070 0 0 {name=l221 lab=mid2}
C {lab_pin.sym} 2800 2130 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
T {first-stage output wire estimate} 40 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 0 {name=l223 lab=mid1}
C {lab_pin.sym} 0 2430 0 0 {name=l224 lab=vss}
