v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=botp1}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=botp2}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=botp3}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=botp4}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=botp5}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=botp6}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=botn1}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=botn2}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=botn3}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=botn4}
C {iopin.sym} -600 0 0 0 {name=p11 lab=botn5}
C {iopin.sym} -600 40 0 0 {name=p12 lab=botn6}
C {iopin.sym} -600 80 0 0 {name=p13 lab=topp}
C {iopin.sym} -600 120 0 0 {name=p14 lab=topn}
C {ipin.sym} -600 160 0 0 {name=p15 lab=dacp1}
C {ipin.sym} -600 200 0 0 {name=p16 lab=dacp2}
C {ipin.sym} -600 240 0 0 {name=p17 lab=dacp3}
C {ipin.sym} -600 280 0 0 {name=p18 lab=dacp4}
C {ipin.sym} -600 320 0 0 {name=p19 lab=dacp5}
C {ipin.sym} -600 360 0 0 {name=p20 lab=dacn1}
C {ipin.sym} -600 400 0 0 {name=p21 lab=dacn2}
C {ipin.sym} -600 440 0 0 {name=p22 lab=dacn3}
C {ipin.sym} -600 480 0 0 {name=p23 lab=dacn4}
C {ipin.sym} -600 520 0 0 {name=p24 lab=dacn5}
C {ipin.sym} -600 560 0 0 {name=p25 lab=term}
C {ipin.sym} -600 600 0 0 {name=p26 lab=en}
C {iopin.sym} -600 640 0 0 {name=p27 lab=vrefp}
C {iopin.sym} -600 680 0 0 {name=p28 lab=vrefn}
C {iopin.sym} -600 720 0 0 {name=p29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cp1_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l30 lab=topp}
C {lab_pin.sym} 1000 30 0 0 {name=l31 lab=botp1}
T {element 1, 16 units of Cu = 15 fF, own mismatch draw each} 1020 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cp1_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l32 lab=topp}
C {lab_pin.sym} 1200 30 0 0 {name=l33 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cp1_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l34 lab=topp}
C {lab_pin.sym} 1400 30 0 0 {name=l35 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cp1_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l36 lab=topp}
C {lab_pin.sym} 1600 30 0 0 {name=l37 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cp1_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l38 lab=topp}
C {lab_pin.sym} 1800 30 0 0 {name=l39 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=Cp1_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l40 lab=topp}
C {lab_pin.sym} 2000 30 0 0 {name=l41 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cp1_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l42 lab=topp}
C {lab_pin.sym} 2200 30 0 0 {name=l43 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=Cp1_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l44 lab=topp}
C {lab_pin.sym} 2400 30 0 0 {name=l45 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cp1_9 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l46 lab=topp}
C {lab_pin.sym} 2600 30 0 0 {name=l47 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=Cp1_10 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l48 lab=topp}
C {lab_pin.sym} 2800 30 0 0 {name=l49 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=Cp1_11 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l50 lab=topp}
C {lab_pin.sym} 3000 30 0 0 {name=l51 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=Cp1_12 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l52 lab=topp}
C {lab_pin.sym} 3200 30 0 0 {name=l53 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=Cp1_13 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l54 lab=topp}
C {lab_pin.sym} 3400 30 0 0 {name=l55 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Cp1_14 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l56 lab=topp}
C {lab_pin.sym} 3600 30 0 0 {name=l57 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=Cp1_15 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l58 lab=topp}
C {lab_pin.sym} 3800 30 0 0 {name=l59 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=Cp1_16 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l60 lab=topp}
C {lab_pin.sym} 4000 30 0 0 {name=l61 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cp2_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l62 lab=topp}
C {lab_pin.sym} 1000 230 0 0 {name=l63 lab=botp2}
T {element 2, 8 units of Cu = 15 fF, own mismatch draw each} 1020 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=Cp2_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l64 lab=topp}
C {lab_pin.sym} 1200 230 0 0 {name=l65 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=Cp2_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l66 lab=topp}
C {lab_pin.sym} 1400 230 0 0 {name=l67 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cp2_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l68 lab=topp}
C {lab_pin.sym} 1600 230 0 0 {name=l69 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=Cp2_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l70 lab=topp}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=Cp2_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l72 lab=topp}
C {lab_pin.sym} 2000 230 0 0 {name=l73 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=Cp2_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l74 lab=topp}
C {lab_pin.sym} 2200 230 0 0 {name=l75 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 2400 200 0 0 {name=Cp2_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l76 lab=topp}
C {lab_pin.sym} 2400 230 0 0 {name=l77 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=Cp3_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l78 lab=topp}
C {lab_pin.sym} 1000 430 0 0 {name=l79 lab=botp3}
T {element 3, 4 units of Cu = 15 fF, own mismatch draw each} 1020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Cp3_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l80 lab=topp}
C {lab_pin.sym} 1200 430 0 0 {name=l81 lab=botp3}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Cp3_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l82 lab=topp}
C {lab_pin.sym} 1400 430 0 0 {name=l83 lab=botp3}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cp3_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l84 lab=topp}
C {lab_pin.sym} 1600 430 0 0 {name=l85 lab=botp3}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=Cp4_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l86 lab=topp}
C {lab_pin.sym} 1000 630 0 0 {name=l87 lab=botp4}
T {element 4, 2 units of Cu = 15 fF, own mismatch draw each} 1020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cp4_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l88 lab=topp}
C {lab_pin.sym} 1200 630 0 0 {name=l89 lab=botp4}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=Cp5_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l90 lab=topp}
C {lab_pin.sym} 1000 830 0 0 {name=l91 lab=botp5}
T {element 5, 1 unit of Cu = 15 fF, own mismatch draw each} 1020 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cp6_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l92 lab=topp}
C {lab_pin.sym} 1000 1030 0 0 {name=l93 lab=botp6}
T {termination unit, Cu = 15 fF from 3.11 um square cmim} 1020 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=Cn1_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l94 lab=topn}
C {lab_pin.sym} 1000 1630 0 0 {name=l95 lab=botn1}
T {element 1, 16 units of Cu = 15 fF, own mismatch draw each} 1020 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Cn1_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l96 lab=topn}
C {lab_pin.sym} 1200 1630 0 0 {name=l97 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=Cn1_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l98 lab=topn}
C {lab_pin.sym} 1400 1630 0 0 {name=l99 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=Cn1_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l100 lab=topn}
C {lab_pin.sym} 1600 1630 0 0 {name=l101 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=Cn1_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l102 lab=topn}
C {lab_pin.sym} 1800 1630 0 0 {name=l103 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=Cn1_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l104 lab=topn}
C {lab_pin.sym} 2000 1630 0 0 {name=l105 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 2200 1600 0 0 {name=Cn1_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 0 {name=l106 lab=topn}
C {lab_pin.sym} 2200 1630 0 0 {name=l107 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=Cn1_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l108 lab=topn}
C {lab_pin.sym} 2400 1630 0 0 {name=l109 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 2600 1600 0 0 {name=Cn1_9 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 0 {name=l110 lab=topn}
C {lab_pin.sym} 2600 1630 0 0 {name=l111 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=Cn1_10 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 0 {name=l112 lab=topn}
C {lab_pin.sym} 2800 1630 0 0 {name=l113 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=Cn1_11 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l114 lab=topn}
C {lab_pin.sym} 3000 1630 0 0 {name=l115 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 3200 1600 0 0 {name=Cn1_12 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1570 0 0 {name=l116 lab=topn}
C {lab_pin.sym} 3200 1630 0 0 {name=l117 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 3400 1600 0 0 {name=Cn1_13 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1570 0 0 {name=l118 lab=topn}
C {lab_pin.sym} 3400 1630 0 0 {name=l119 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 3600 1600 0 0 {name=Cn1_14 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 0 {name=l120 lab=topn}
C {lab_pin.sym} 3600 1630 0 0 {name=l121 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 3800 1600 0 0 {name=Cn1_15 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1570 0 0 {name=l122 lab=topn}
C {lab_pin.sym} 3800 1630 0 0 {name=l123 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 4000 1600 0 0 {name=Cn1_16 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1570 0 0 {name=l124 lab=topn}
C {lab_pin.sym} 4000 1630 0 0 {name=l125 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=Cn2_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l126 lab=topn}
C {lab_pin.sym} 1000 1830 0 0 {name=l127 lab=botn2}
T {element 2, 8 units of Cu = 15 fF, own mismatch draw each} 1020 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cn2_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l128 lab=topn}
C {lab_pin.sym} 1200 1830 0 0 {name=l129 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=Cn2_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l130 lab=topn}
C {lab_pin.sym} 1400 1830 0 0 {name=l131 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=Cn2_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l132 lab=topn}
C {lab_pin.sym} 1600 1830 0 0 {name=l133 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=Cn2_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l134 lab=topn}
C {lab_pin.sym} 1800 1830 0 0 {name=l135 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=Cn2_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l136 lab=topn}
C {lab_pin.sym} 2000 1830 0 0 {name=l137 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 2200 1800 0 0 {name=Cn2_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 0 {name=l138 lab=topn}
C {lab_pin.sym} 2200 1830 0 0 {name=l139 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=Cn2_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l140 lab=topn}
C {lab_pin.sym} 2400 1830 0 0 {name=l141 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=Cn3_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l142 lab=topn}
C {lab_pin.sym} 1000 2030 0 0 {name=l143 lab=botn3}
T {element 3, 4 units of Cu = 15 fF, own mismatch draw each} 1020 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=Cn3_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l144 lab=topn}
C {lab_pin.sym} 1200 2030 0 0 {name=l145 lab=botn3}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=Cn3_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l146 lab=topn}
C {lab_pin.sym} 1400 2030 0 0 {name=l147 lab=botn3}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=Cn3_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=l148 lab=topn}
C {lab_pin.sym} 1600 2030 0 0 {name=l149 lab=botn3}
C {sg13g2_pr/cap_cmim.sym} 1000 2200 0 0 {name=Cn4_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l150 lab=topn}
C {lab_pin.sym} 1000 2230 0 0 {name=l151 lab=botn4}
T {element 4, 2 units of Cu = 15 fF, own mismatch draw each} 1020 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=Cn4_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l152 lab=topn}
C {lab_pin.sym} 1200 2230 0 0 {name=l153 lab=botn4}
C {sg13g2_pr/cap_cmim.sym} 1000 2400 0 0 {name=Cn5_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l154 lab=topn}
C {lab_pin.sym} 1000 2430 0 0 {name=l155 lab=botn5}
T {element 5, 1 unit of Cu = 15 fF, own mismatch draw each} 1020 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2600 0 0 {name=Cn6_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l156 lab=topn}
C {lab_pin.sym} 1000 2630 0 0 {name=l157 lab=botn6}
T {termination unit, Cu = 15 fF from 3.11 um square cmim} 1020 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4000 0 0 {name=MPEp1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4030 0 0 {name=l158 lab=pmidp1}
C {lab_pin.sym} 980 4000 0 0 {name=l159 lab=enable_bar}
C {lab_pin.sym} 1020 3970 0 0 {name=l160 lab=vrefp}
C {lab_pin.sym} 1020 4000 0 0 {name=l161 lab=vrefp}
T {enable switch, scaled with the element} 1040 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4200 0 0 {name=MPDp1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4230 0 0 {name=l162 lab=botp1}
C {lab_pin.sym} 980 4200 0 0 {name=l163 lab=dacp1}
C {lab_pin.sym} 1020 4170 0 0 {name=l164 lab=pmidp1}
C {lab_pin.sym} 1020 4200 0 0 {name=l165 lab=vrefp}
T {pull-up, MSB plate to 63% in 0.41 ns at cold} 1040 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4400 0 0 {name=MNDp1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 0 {name=l166 lab=botp1}
C {lab_pin.sym} 980 4400 0 0 {name=l167 lab=dacp1}
C {lab_pin.sym} 1020 4430 0 0 {name=l168 lab=nmidp1}
C {lab_pin.sym} 1020 4400 0 0 {name=l169 lab=vss}
T {pull-down, wide because vrefn leaves 0.68 V of drive at cold} 1040 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4600 0 0 {name=MNEp1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4570 0 0 {name=l170 lab=nmidp1}
C {lab_pin.sym} 980 4600 0 0 {name=l171 lab=en}
C {lab_pin.sym} 1020 4630 0 0 {name=l172 lab=vrefn}
C {lab_pin.sym} 1020 4600 0 0 {name=l173 lab=vss}
T {enable switch, scaled with the element} 1040 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4000 0 0 {name=MPEp2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4030 0 0 {name=l174 lab=pmidp2}
C {lab_pin.sym} 1780 4000 0 0 {name=l175 lab=enable_bar}
C {lab_pin.sym} 1820 3970 0 0 {name=l176 lab=vrefp}
C {lab_pin.sym} 1820 4000 0 0 {name=l177 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4200 0 0 {name=MPDp2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4230 0 0 {name=l178 lab=botp2}
C {lab_pin.sym} 1780 4200 0 0 {name=l179 lab=dacp2}
C {lab_pin.sym} 1820 4170 0 0 {name=l180 lab=pmidp2}
C {lab_pin.sym} 1820 4200 0 0 {name=l181 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=MNDp2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4370 0 0 {name=l182 lab=botp2}
C {lab_pin.sym} 1780 4400 0 0 {name=l183 lab=dacp2}
C {lab_pin.sym} 1820 4430 0 0 {name=l184 lab=nmidp2}
C {lab_pin.sym} 1820 4400 0 0 {name=l185 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4600 0 0 {name=MNEp2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4570 0 0 {name=l186 lab=nmidp2}
C {lab_pin.sym} 1780 4600 0 0 {name=l187 lab=en}
C {lab_pin.sym} 1820 4630 0 0 {name=l188 lab=vrefn}
C {lab_pin.sym} 1820 4600 0 0 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4000 0 0 {name=MPEp3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4030 0 0 {name=l190 lab=pmidp3}
C {lab_pin.sym} 2580 4000 0 0 {name=l191 lab=enable_bar}
C {lab_pin.sym} 2620 3970 0 0 {name=l192 lab=vrefp}
C {lab_pin.sym} 2620 4000 0 0 {name=l193 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4200 0 0 {name=MPDp3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4230 0 0 {name=l194 lab=botp3}
C {lab_pin.sym} 2580 4200 0 0 {name=l195 lab=dacp3}
C {lab_pin.sym} 2620 4170 0 0 {name=l196 lab=pmidp3}
C {lab_pin.sym} 2620 4200 0 0 {name=l197 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4400 0 0 {name=MNDp3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4370 0 0 {name=l198 lab=botp3}
C {lab_pin.sym} 2580 4400 0 0 {name=l199 lab=dacp3}
C {lab_pin.sym} 2620 4430 0 0 {name=l200 lab=nmidp3}
C {lab_pin.sym} 2620 4400 0 0 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 4600 0 0 {name=MNEp3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 4570 0 0 {name=l202 lab=nmidp3}
C {lab_pin.sym} 2580 4600 0 0 {name=l203 lab=en}
C {lab_pin.sym} 2620 4630 0 0 {name=l204 lab=vrefn}
C {lab_pin.sym} 2620 4600 0 0 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 4000 0 0 {name=MPEp4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 4030 0 0 {name=l206 lab=pmidp4}
C {lab_pin.sym} 3380 4000 0 0 {name=l207 lab=enable_bar}
C {lab_pin.sym} 3420 3970 0 0 {name=l208 lab=vrefp}
C {lab_pin.sym} 3420 4000 0 0 {name=l209 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 4200 0 0 {name=MPDp4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 4230 0 0 {name=l210 lab=botp4}
C {lab_pin.sym} 3380 4200 0 0 {name=l211 lab=dacp4}
C {lab_pin.sym} 3420 4170 0 0 {name=l212 lab=pmidp4}
C {lab_pin.sym} 3420 4200 0 0 {name=l213 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 4400 0 0 {name=MNDp4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 4370 0 0 {name=l214 lab=botp4}
C {lab_pin.sym} 3380 4400 0 0 {name=l215 lab=dacp4}
C {lab_pin.sym} 3420 4430 0 0 {name=l216 lab=nmidp4}
C {lab_pin.sym} 3420 4400 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 4600 0 0 {name=MNEp4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 4570 0 0 {name=l218 lab=nmidp4}
C {lab_pin.sym} 3380 4600 0 0 {name=l219 lab=en}
C {lab_pin.sym} 3420 4630 0 0 {name=l220 lab=vrefn}
C {lab_pin.sym} 3420 4600 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 4000 0 0 {name=MPEp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 4030 0 0 {name=l222 lab=pmidp5}
C {lab_pin.sym} 4180 4000 0 0 {name=l223 lab=enable_bar}
C {lab_pin.sym} 4220 3970 0 0 {name=l224 lab=vrefp}
C {lab_pin.sym} 4220 4000 0 0 {name=l225 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 4200 0 0 {name=MPDp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 4230 0 0 {name=l226 lab=botp5}
C {lab_pin.sym} 4180 4200 0 0 {name=l227 lab=dacp5}
C {lab_pin.sym} 4220 4170 0 0 {name=l228 lab=pmidp5}
C {lab_pin.sym} 4220 4200 0 0 {name=l229 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 4400 0 0 {name=MNDp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 4370 0 0 {name=l230 lab=botp5}
C {lab_pin.sym} 4180 4400 0 0 {name=l231 lab=dacp5}
C {lab_pin.sym} 4220 4430 0 0 {name=l232 lab=nmidp5}
C {lab_pin.sym} 4220 4400 0 0 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 4600 0 0 {name=MNEp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 4570 0 0 {name=l234 lab=nmidp5}
C {lab_pin.sym} 4180 4600 0 0 {name=l235 lab=en}
C {lab_pin.sym} 4220 4630 0 0 {name=l236 lab=vrefn}
C {lab_pin.sym} 4220 4600 0 0 {name=l237 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 4000 0 0 {name=MPEp6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 4030 0 0 {name=l238 lab=pmidp6}
C {lab_pin.sym} 4980 4000 0 0 {name=l239 lab=enable_bar}
C {lab_pin.sym} 5020 3970 0 0 {name=l240 lab=vrefp}
C {lab_pin.sym} 5020 4000 0 0 {name=l241 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 4200 0 0 {name=MPDp6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 4230 0 0 {name=l242 lab=botp6}
C {lab_pin.sym} 4980 4200 0 0 {name=l243 lab=en}
C {lab_pin.sym} 5020 4170 0 0 {name=l244 lab=pmidp6}
C {lab_pin.sym} 5020 4200 0 0 {name=l245 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 4400 0 0 {name=MNDp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 4370 0 0 {name=l246 lab=botp6}
C {lab_pin.sym} 4980 4400 0 0 {name=l247 lab=en}
C {lab_pin.sym} 5020 4430 0 0 {name=l248 lab=nmidp6}
C {lab_pin.sym} 5020 4400 0 0 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 4600 0 0 {name=MNEp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 4570 0 0 {name=l250 lab=nmidp6}
C {lab_pin.sym} 4980 4600 0 0 {name=l251 lab=en}
C {lab_pin.sym} 5020 4630 0 0 {name=l252 lab=vrefn}
C {lab_pin.sym} 5020 4600 0 0 {name=l253 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5800 0 0 {name=MPEn1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5830 0 0 {name=l254 lab=pmidn1}
C {lab_pin.sym} 980 5800 0 0 {name=l255 lab=enable_bar}
C {lab_pin.sym} 1020 5770 0 0 {name=l256 lab=vrefp}
C {lab_pin.sym} 1020 5800 0 0 {name=l257 lab=vrefp}
T {enable switch, scaled with the element} 1040 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 6000 0 0 {name=MPDn1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6030 0 0 {name=l258 lab=botn1}
C {lab_pin.sym} 980 6000 0 0 {name=l259 lab=dacn1}
C {lab_pin.sym} 1020 5970 0 0 {name=l260 lab=pmidn1}
C {lab_pin.sym} 1020 6000 0 0 {name=l261 lab=vrefp}
T {pull-up, MSB plate to 63% in 0.41 ns at cold} 1040 5940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6200 0 0 {name=MNDn1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6170 0 0 {name=l262 lab=botn1}
C {lab_pin.sym} 980 6200 0 0 {name=l263 lab=dacn1}
C {lab_pin.sym} 1020 6230 0 0 {name=l264 lab=nmidn1}
C {lab_pin.sym} 1020 6200 0 0 {name=l265 lab=vss}
T {pull-down, wide because vrefn leaves 0.68 V of drive at cold} 1040 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6400 0 0 {name=MNEn1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6370 0 0 {name=l266 lab=nmidn1}
C {lab_pin.sym} 980 6400 0 0 {name=l267 lab=en}
C {lab_pin.sym} 1020 6430 0 0 {name=l268 lab=vrefn}
C {lab_pin.sym} 1020 6400 0 0 {name=l269 lab=vss}
T {enable switch, scaled with the element} 1040 6340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5800 0 0 {name=MPEn2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5830 0 0 {name=l270 lab=pmidn2}
C {lab_pin.sym} 1780 5800 0 0 {name=l271 lab=enable_bar}
C {lab_pin.sym} 1820 5770 0 0 {name=l272 lab=vrefp}
C {lab_pin.sym} 1820 5800 0 0 {name=l273 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6000 0 0 {name=MPDn2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 6030 0 0 {name=l274 lab=botn2}
C {lab_pin.sym} 1780 6000 0 0 {name=l275 lab=dacn2}
C {lab_pin.sym} 1820 5970 0 0 {name=l276 lab=pmidn2}
C {lab_pin.sym} 1820 6000 0 0 {name=l277 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6200 0 0 {name=MNDn2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6170 0 0 {name=l278 lab=botn2}
C {lab_pin.sym} 1780 6200 0 0 {name=l279 lab=dacn2}
C {lab_pin.sym} 1820 6230 0 0 {name=l280 lab=nmidn2}
C {lab_pin.sym} 1820 6200 0 0 {name=l281 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6400 0 0 {name=MNEn2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6370 0 0 {name=l282 lab=nmidn2}
C {lab_pin.sym} 1780 6400 0 0 {name=l283 lab=en}
C {lab_pin.sym} 1820 6430 0 0 {name=l284 lab=vrefn}
C {lab_pin.sym} 1820 6400 0 0 {name=l285 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 5800 0 0 {name=MPEn3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 5830 0 0 {name=l286 lab=pmidn3}
C {lab_pin.sym} 2580 5800 0 0 {name=l287 lab=enable_bar}
C {lab_pin.sym} 2620 5770 0 0 {name=l288 lab=vrefp}
C {lab_pin.sym} 2620 5800 0 0 {name=l289 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 6000 0 0 {name=MPDn3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 6030 0 0 {name=l290 lab=botn3}
C {lab_pin.sym} 2580 6000 0 0 {name=l291 lab=dacn3}
C {lab_pin.sym} 2620 5970 0 0 {name=l292 lab=pmidn3}
C {lab_pin.sym} 2620 6000 0 0 {name=l293 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 6200 0 0 {name=MNDn3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 6170 0 0 {name=l294 lab=botn3}
C {lab_pin.sym} 2580 6200 0 0 {name=l295 lab=dacn3}
C {lab_pin.sym} 2620 6230 0 0 {name=l296 lab=nmidn3}
C {lab_pin.sym} 2620 6200 0 0 {name=l297 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 6400 0 0 {name=MNEn3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 6370 0 0 {name=l298 lab=nmidn3}
C {lab_pin.sym} 2580 6400 0 0 {name=l299 lab=en}
C {lab_pin.sym} 2620 6430 0 0 {name=l300 lab=vrefn}
C {lab_pin.sym} 2620 6400 0 0 {name=l301 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 5800 0 0 {name=MPEn4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 5830 0 0 {name=l302 lab=pmidn4}
C {lab_pin.sym} 3380 5800 0 0 {name=l303 lab=enable_bar}
C {lab_pin.sym} 3420 5770 0 0 {name=l304 lab=vrefp}
C {lab_pin.sym} 3420 5800 0 0 {name=l305 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 6000 0 0 {name=MPDn4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 6030 0 0 {name=l306 lab=botn4}
C {lab_pin.sym} 3380 6000 0 0 {name=l307 lab=dacn4}
C {lab_pin.sym} 3420 5970 0 0 {name=l308 lab=pmidn4}
C {lab_pin.sym} 3420 6000 0 0 {name=l309 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 6200 0 0 {name=MNDn4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 6170 0 0 {name=l310 lab=botn4}
C {lab_pin.sym} 3380 6200 0 0 {name=l311 lab=dacn4}
C {lab_pin.sym} 3420 6230 0 0 {name=l312 lab=nmidn4}
C {lab_pin.sym} 3420 6200 0 0 {name=l313 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 6400 0 0 {name=MNEn4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 6370 0 0 {name=l314 lab=nmidn4}
C {lab_pin.sym} 3380 6400 0 0 {name=l315 lab=en}
C {lab_pin.sym} 3420 6430 0 0 {name=l316 lab=vrefn}
C {lab_pin.sym} 3420 6400 0 0 {name=l317 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 5800 0 0 {name=MPEn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 5830 0 0 {name=l318 lab=pmidn5}
C {lab_pin.sym} 4180 5800 0 0 {name=l319 lab=enable_bar}
C {lab_pin.sym} 4220 5770 0 0 {name=l320 lab=vrefp}
C {lab_pin.sym} 4220 5800 0 0 {name=l321 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 6000 0 0 {name=MPDn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 6030 0 0 {name=l322 lab=botn5}
C {lab_pin.sym} 4180 6000 0 0 {name=l323 lab=dacn5}
C {lab_pin.sym} 4220 5970 0 0 {name=l324 lab=pmidn5}
C {lab_pin.sym} 4220 6000 0 0 {name=l325 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 6200 0 0 {name=MNDn5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 6170 0 0 {name=l326 lab=botn5}
C {lab_pin.sym} 4180 6200 0 0 {name=l327 lab=dacn5}
C {lab_pin.sym} 4220 6230 0 0 {name=l328 lab=nmidn5}
C {lab_pin.sym} 4220 6200 0 0 {name=l329 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 6400 0 0 {name=MNEn5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 6370 0 0 {name=l330 lab=nmidn5}
C {lab_pin.sym} 4180 6400 0 0 {name=l331 lab=en}
C {lab_pin.sym} 4220 6430 0 0 {name=l332 lab=vrefn}
C {lab_pin.sym} 4220 6400 0 0 {name=l333 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 5800 0 0 {name=MPEn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 5830 0 0 {name=l334 lab=pmidn6}
C {lab_pin.sym} 4980 5800 0 0 {name=l335 lab=enable_bar}
C {lab_pin.sym} 5020 5770 0 0 {name=l336 lab=vrefp}
C {lab_pin.sym} 5020 5800 0 0 {name=l337 lab=vrefp}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 6000 0 0 {name=MPDn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 6030 0 0 {name=l338 lab=botn6}
C {lab_pin.sym} 4980 6000 0 0 {name=l339 lab=term}
C {lab_pin.sym} 5020 5970 0 0 {name=l340 lab=pmidn6}
C {lab_pin.sym} 5020 6000 0 0 {name=l341 lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 6200 0 0 {name=MNDn6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 6170 0 0 {name=l342 lab=botn6}
C {lab_pin.sym} 4980 6200 0 0 {name=l343 lab=term}
C {lab_pin.sym} 5020 6230 0 0 {name=l344 lab=nmidn6}
C {lab_pin.sym} 5020 6200 0 0 {name=l345 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 6400 0 0 {name=MNEn6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 6370 0 0 {name=l346 lab=nmidn6}
C {lab_pin.sym} 4980 6400 0 0 {name=l347 lab=en}
C {lab_pin.sym} 5020 6430 0 0 {name=l348 lab=vrefn}
C {lab_pin.sym} 5020 6400 0 0 {name=l349 lab=vss}
T {driver widths follow each element's load in series with the rest of the array; at cold the MSB plate takes 0.71 ns to 63% falling, and the top plates move by 0.03 LSB after a strobe} 1000 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPINV l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 0 {name=l350 lab=enable_bar}
C {lab_pin.sym} -20 4000 0 0 {name=l351 lab=en}
C {lab_pin.sym} 20 3970 0 0 {name=l352 lab=vrefp}
C {lab_pin.sym} 20 4000 0 0 {name=l353 lab=vrefp}
T {enable inverter, drives 46 um of PMOS gates} 40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNINV l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l354 lab=enable_bar}
C {lab_pin.sym} -20 4200 0 0 {name=l355 lab=en}
C {lab_pin.sym} 20 4230 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l357 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=CW1 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l358 lab=topp}
C {lab_pin.sym} 0 5030 0 0 {name=l359 lab=vss}
T {top-plate route across 32 units} 20 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5200 0 0 {name=CW2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 5170 0 0 {name=l360 lab=topn}
C {lab_pin.sym} 0 5230 0 0 {name=l361 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5400 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 5370 0 0 {name=l362 lab=botp1}
C {lab_pin.sym} 0 5430 0 0 {name=l363 lab=vss}
T {bottom-plate route of element 1} 20 5340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5600 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 5570 0 0 {name=l364 lab=botn1}
C {lab_pin.sym} 0 5630 0 0 {name=l365 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5800 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 5770 0 0 {name=l366 lab=botp2}
C {lab_pin.sym} 0 5830 0 0 {name=l367 lab=vss}
T {bottom-plate route of element 2} 20 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6000 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 5970 0 0 {name=l368 lab=botn2}
C {lab_pin.sym} 0 6030 0 0 {name=l369 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 6200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 6170 0 0 {name=l370 lab=botp3}
C {lab_pin.sym} 0 6230 0 0 {name=l371 lab=vss}
T {bottom-plate route of element 3} 20 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 6370 0 0 {name=l372 lab=botn3}
C {lab_pin.sym} 0 6430 0 0 {name=l373 lab=vss}
