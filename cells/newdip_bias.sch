v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -1200 -700 0 0 0.6 0.6 {}
C {ipin.sym} -1200 -400 0 0 {name=p900 lab=pd}
C {opin.sym} -1200 -360 0 0 {name=p901 lab=vbn}
C {opin.sym} -1200 -320 0 0 {name=p902 lab=vbp}
C {iopin.sym} -1200 -280 0 0 {name=p903 lab=vdd}
C {iopin.sym} -1200 -240 0 0 {name=p904 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbn diode, 2u/1u at 10 uA} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=cut1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 fingers of the vbn diode, K = 4} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=source2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {9.9 kohm sets 10 uA at typ} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=source2}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=cut2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp diode, 4u/1u at 10 uA} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the vbp diode, feeds the vbn diode} 1640 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 2040 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=cut1}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=pdb}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down} 2440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 lab=cut2}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls vbn to vss in power-down} 2840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls vbp to vdd in power-down} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum length, cut switch for power-down} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=pullup}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M10 l=30u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, below 1 uA} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=start}
C {lab_pin.sym} 780 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=pullup}
C {lab_pin.sym} 820 300 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the vbn diode, shuts the start-up off} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=start}
C {lab_pin.sym} 1180 300 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the start-up off in power-down} 1640 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=start}
C {lab_pin.sym} 1580 300 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 1620 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up, pulls vbp down until vbn rises} 2040 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1980 300 0 0 {name=l52 lab=start}
C {lab_pin.sym} 2020 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter for the complement} 2440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 330 0 0 {name=l55 lab=pdb}
C {lab_pin.sym} 2380 300 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter for the complement} 2840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 0 {name=l59 lab=pdb}
C {lab_pin.sym} 2780 300 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 2820 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l62 lab=vss}
