v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary CDAC, 32 Cu a side, with its bottom-plate drivers} -6300 -760 0 0 0.6 0.6 {}
T {driver widths follow each element's load in series with the rest of the array. At cold the MSB plate takes 0.71 ns to 63% falling, and the top plates move by 0.03 LSB after a strobe} -5600 -700 0 0 0.2 0.2 {}
T {MPEp1 to MPEn6, MNEp1 to MNEn6:
enable switches, scaled with the element} -5660 -380 0 0 0.2 0.2 {}
T {MPDp1 to MPDn6: pull-ups,
MSB plate to 63% in 0.41 ns at cold} -6000 -80 0 0 0.2 0.2 {}
T {MNDp1 to MNDn6: pull-downs, wide
because vrefn leaves 0.68 V
of drive at cold, drawn as one
finger, since narrow fingers
lose current there} -6000 160 0 0 0.2 0.2 {}
T {Cp1_1 to Cp1_16: element 1, 16 units of Cu = 15 fF,
own mismatch draw each} -5570 -460 0 0 0.2 0.2 {}
T {Cp2_1 to Cp2_8: element 2, 8 units of Cu = 15 fF,
own mismatch draw each} -4210 -460 0 0 0.2 0.2 {}
T {Cp3_1 to Cp3_4: element 3, 4 units of Cu = 15 fF,
own mismatch draw each} -3370 -460 0 0 0.2 0.2 {}
T {Cp4_1 to Cp4_2: element 4, 2 units of Cu = 15 fF,
own mismatch draw each} -2530 -460 0 0 0.2 0.2 {}
T {Cp5_1: element 5, 1 unit of Cu = 15 fF,
own mismatch draw each} -1690 -460 0 0 0.2 0.2 {}
T {Cp6_1: termination unit, Cu = 15 fF
from 3.11 um square cmim} -850 -460 0 0 0.2 0.2 {}
T {Cn1_1 to Cn1_16: element 1, 16 units of Cu = 15 fF,
own mismatch draw each} 5570 -460 0 1 0.2 0.2 {}
T {Cn2_1 to Cn2_8: element 2, 8 units of Cu = 15 fF,
own mismatch draw each} 4210 -460 0 1 0.2 0.2 {}
T {Cn3_1 to Cn3_4: element 3, 4 units of Cu = 15 fF,
own mismatch draw each} 3370 -460 0 1 0.2 0.2 {}
T {Cn4_1 to Cn4_2: element 4, 2 units of Cu = 15 fF,
own mismatch draw each} 2530 -460 0 1 0.2 0.2 {}
T {Cn5_1: element 5, 1 unit of Cu = 15 fF,
own mismatch draw each} 1690 -460 0 1 0.2 0.2 {}
T {Cn6_1: termination unit, Cu = 15 fF
from 3.11 um square cmim} 850 -460 0 1 0.2 0.2 {}
T {MPINV, MNINV: enable inverter,
drives 46 um of PMOS gates} -6240 -420 0 0 0.2 0.2 {}
C {iopin.sym} -5540 440 0 0 {name=p1 lab=botp1}
C {iopin.sym} -4180 440 0 0 {name=p2 lab=botp2}
C {iopin.sym} -3340 440 0 0 {name=p3 lab=botp3}
C {iopin.sym} -2500 440 0 0 {name=p4 lab=botp4}
C {iopin.sym} -1660 440 0 0 {name=p5 lab=botp5}
C {iopin.sym} -820 440 0 0 {name=p6 lab=botp6}
C {iopin.sym} 5540 440 0 1 {name=p7 lab=botn1}
C {iopin.sym} 4180 440 0 1 {name=p8 lab=botn2}
C {iopin.sym} 3340 440 0 1 {name=p9 lab=botn3}
C {iopin.sym} 2500 440 0 1 {name=p10 lab=botn4}
C {iopin.sym} 1660 440 0 1 {name=p11 lab=botn5}
C {iopin.sym} 820 440 0 1 {name=p12 lab=botn6}
C {iopin.sym} -80 -530 0 0 {name=p13 lab=topp}
C {iopin.sym} 80 -530 0 1 {name=p14 lab=topn}
C {ipin.sym} -6240 200 0 0 {name=p15 lab=dacp1}
C {ipin.sym} -6240 220 0 0 {name=p16 lab=dacp2}
C {ipin.sym} -6240 240 0 0 {name=p17 lab=dacp3}
C {ipin.sym} -6240 260 0 0 {name=p18 lab=dacp4}
C {ipin.sym} -6240 280 0 0 {name=p19 lab=dacp5}
C {ipin.sym} -6240 300 0 0 {name=p20 lab=dacn1}
C {ipin.sym} -6240 320 0 0 {name=p21 lab=dacn2}
C {ipin.sym} -6240 340 0 0 {name=p22 lab=dacn3}
C {ipin.sym} -6240 360 0 0 {name=p23 lab=dacn4}
C {ipin.sym} -6240 380 0 0 {name=p24 lab=dacn5}
C {ipin.sym} -6240 400 0 0 {name=p25 lab=term}
C {ipin.sym} -6240 0 0 0 {name=p26 lab=en}
C {iopin.sym} -6300 -560 0 1 {name=p27 lab=vrefp}
C {iopin.sym} -5780 640 0 1 {name=p28 lab=vrefn}
C {iopin.sym} -6300 740 0 1 {name=p29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -5210 -360 0 0 {name=Cp1_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 -270 0 0 {name=Cp1_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 -180 0 0 {name=Cp1_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 -90 0 0 {name=Cp1_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 0 0 0 {name=Cp1_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 90 0 0 {name=Cp1_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 180 0 0 {name=Cp1_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5210 270 0 0 {name=Cp1_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 -360 0 0 {name=Cp1_9 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 -270 0 0 {name=Cp1_10 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 -180 0 0 {name=Cp1_11 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 -90 0 0 {name=Cp1_12 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 0 0 0 {name=Cp1_13 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 90 0 0 {name=Cp1_14 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 180 0 0 {name=Cp1_15 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4690 270 0 0 {name=Cp1_16 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 -360 0 0 {name=Cp2_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 -270 0 0 {name=Cp2_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 -180 0 0 {name=Cp2_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 -90 0 0 {name=Cp2_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 0 0 0 {name=Cp2_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 90 0 0 {name=Cp2_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 180 0 0 {name=Cp2_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3850 270 0 0 {name=Cp2_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3010 -360 0 0 {name=Cp3_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3010 -270 0 0 {name=Cp3_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3010 -180 0 0 {name=Cp3_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3010 -90 0 0 {name=Cp3_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2170 -360 0 0 {name=Cp4_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2170 -270 0 0 {name=Cp4_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1330 -360 0 0 {name=Cp5_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -490 -360 0 0 {name=Cp6_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 -360 0 1 {name=Cn1_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 -270 0 1 {name=Cn1_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 -180 0 1 {name=Cn1_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 -90 0 1 {name=Cn1_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 0 0 1 {name=Cn1_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 90 0 1 {name=Cn1_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 180 0 1 {name=Cn1_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5210 270 0 1 {name=Cn1_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 -360 0 1 {name=Cn1_9 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 -270 0 1 {name=Cn1_10 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 -180 0 1 {name=Cn1_11 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 -90 0 1 {name=Cn1_12 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 0 0 1 {name=Cn1_13 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 90 0 1 {name=Cn1_14 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 180 0 1 {name=Cn1_15 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4690 270 0 1 {name=Cn1_16 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 -360 0 1 {name=Cn2_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 -270 0 1 {name=Cn2_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 -180 0 1 {name=Cn2_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 -90 0 1 {name=Cn2_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 0 0 1 {name=Cn2_5 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 90 0 1 {name=Cn2_6 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 180 0 1 {name=Cn2_7 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 270 0 1 {name=Cn2_8 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3010 -360 0 1 {name=Cn3_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3010 -270 0 1 {name=Cn3_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3010 -180 0 1 {name=Cn3_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3010 -90 0 1 {name=Cn3_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2170 -360 0 1 {name=Cn4_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2170 -270 0 1 {name=Cn4_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1330 -360 0 1 {name=Cn5_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 490 -360 0 1 {name=Cn6_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -5720 -260 0 0 {name=MPEp1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -5720 -100 0 0 {name=MPDp1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -5720 100 0 0 {name=MNDp1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -5720 300 0 0 {name=MNEp1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -4360 -260 0 0 {name=MPEp2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -4360 -100 0 0 {name=MPDp2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -4360 100 0 0 {name=MNDp2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -4360 300 0 0 {name=MNEp2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -3520 -260 0 0 {name=MPEp3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -3520 -100 0 0 {name=MPDp3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3520 100 0 0 {name=MNDp3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3520 300 0 0 {name=MNEp3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2680 -260 0 0 {name=MPEp4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2680 -100 0 0 {name=MPDp4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2680 100 0 0 {name=MNDp4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2680 300 0 0 {name=MNEp4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -260 0 0 {name=MPEp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -100 0 0 {name=MPDp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 100 0 0 {name=MNDp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 300 0 0 {name=MNEp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -260 0 0 {name=MPEp6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=MPDp6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=MNDp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 300 0 0 {name=MNEp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 -260 0 1 {name=MPEn1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 -100 0 1 {name=MPDn1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 100 0 1 {name=MNDn1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 300 0 1 {name=MNEn1 l=0.13u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -260 0 1 {name=MPEn2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -100 0 1 {name=MPDn2 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 100 0 1 {name=MNDn2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 300 0 1 {name=MNEn2 l=0.13u w=9.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -260 0 1 {name=MPEn3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -100 0 1 {name=MPDn3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 100 0 1 {name=MNDn3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 300 0 1 {name=MNEn3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -260 0 1 {name=MPEn4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -100 0 1 {name=MPDn4 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 100 0 1 {name=MNDn4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 1 {name=MNEn4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -260 0 1 {name=MPEn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -100 0 1 {name=MPDn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 100 0 1 {name=MNDn5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 300 0 1 {name=MNEn5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 1 {name=MPEn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 1 {name=MPDn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 1 {name=MNDn6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 1 {name=MNEn6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -6100 -100 0 0 {name=MPINV l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -6100 100 0 0 {name=MNINV l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -6300 -560 6300 -560 {}
N -6300 740 6300 740 {}
N -5780 640 6300 640 {}
N -5700 -260 -5690 -260 {}
N -5690 -260 -5690 -290 {}
N -5690 -290 -5700 -290 {}
N -5700 -100 -5690 -100 {}
N -5690 -100 -5690 -150 {}
N -5700 100 -5690 100 {}
N -5690 100 -5690 150 {}
N -5700 300 -5690 300 {}
N -5690 300 -5690 250 {}
N -5700 -290 -5700 -560 {}
N -5700 -230 -5700 -130 {}
N -5700 -70 -5700 70 {}
N -5700 130 -5700 270 {}
N -5700 330 -5700 640 {}
N -5740 -260 -5770 -260 {}
N -5740 300 -5770 300 {}
N -5740 -100 -5740 100 {}
N -5740 0 -5770 0 {}
N -5700 0 -5580 0 {}
N -5210 -390 -5210 -400 {}
N -5210 -400 -5100 -400 {}
N -5210 -330 -5580 -330 {}
N -5210 -300 -5210 -310 {}
N -5210 -310 -5100 -310 {}
N -5210 -240 -5580 -240 {}
N -5210 -210 -5210 -220 {}
N -5210 -220 -5100 -220 {}
N -5210 -150 -5580 -150 {}
N -5210 -120 -5210 -130 {}
N -5210 -130 -5100 -130 {}
N -5210 -60 -5580 -60 {}
N -5210 -30 -5210 -40 {}
N -5210 -40 -5100 -40 {}
N -5210 30 -5580 30 {}
N -5210 60 -5210 50 {}
N -5210 50 -5100 50 {}
N -5210 120 -5580 120 {}
N -5210 150 -5210 140 {}
N -5210 140 -5100 140 {}
N -5210 210 -5580 210 {}
N -5210 240 -5210 230 {}
N -5210 230 -5100 230 {}
N -5210 300 -5580 300 {}
N -5100 230 -5100 -500 {}
N -4690 -390 -4690 -400 {}
N -4690 -400 -4580 -400 {}
N -4690 -330 -5060 -330 {}
N -4690 -300 -4690 -310 {}
N -4690 -310 -4580 -310 {}
N -4690 -240 -5060 -240 {}
N -4690 -210 -4690 -220 {}
N -4690 -220 -4580 -220 {}
N -4690 -150 -5060 -150 {}
N -4690 -120 -4690 -130 {}
N -4690 -130 -4580 -130 {}
N -4690 -60 -5060 -60 {}
N -4690 -30 -4690 -40 {}
N -4690 -40 -4580 -40 {}
N -4690 30 -5060 30 {}
N -4690 60 -4690 50 {}
N -4690 50 -4580 50 {}
N -4690 120 -5060 120 {}
N -4690 150 -4690 140 {}
N -4690 140 -4580 140 {}
N -4690 210 -5060 210 {}
N -4690 240 -4690 230 {}
N -4690 230 -4580 230 {}
N -4690 300 -5060 300 {}
N -4580 230 -4580 -500 {}
N -5580 -330 -5580 380 {}
N -5060 -330 -5060 380 {}
N -5580 380 -5060 380 {}
N -5580 380 -5580 440 {}
N -5580 440 -5540 440 {}
N -4340 -260 -4330 -260 {}
N -4330 -260 -4330 -290 {}
N -4330 -290 -4340 -290 {}
N -4340 -100 -4330 -100 {}
N -4330 -100 -4330 -150 {}
N -4340 100 -4330 100 {}
N -4330 100 -4330 150 {}
N -4340 300 -4330 300 {}
N -4330 300 -4330 250 {}
N -4340 -290 -4340 -560 {}
N -4340 -230 -4340 -130 {}
N -4340 -70 -4340 70 {}
N -4340 130 -4340 270 {}
N -4340 330 -4340 640 {}
N -4380 -260 -4410 -260 {}
N -4380 300 -4410 300 {}
N -4380 -100 -4380 100 {}
N -4380 0 -4410 0 {}
N -4340 0 -4220 0 {}
N -3850 -390 -3850 -400 {}
N -3850 -400 -3740 -400 {}
N -3850 -330 -4220 -330 {}
N -3850 -300 -3850 -310 {}
N -3850 -310 -3740 -310 {}
N -3850 -240 -4220 -240 {}
N -3850 -210 -3850 -220 {}
N -3850 -220 -3740 -220 {}
N -3850 -150 -4220 -150 {}
N -3850 -120 -3850 -130 {}
N -3850 -130 -3740 -130 {}
N -3850 -60 -4220 -60 {}
N -3850 -30 -3850 -40 {}
N -3850 -40 -3740 -40 {}
N -3850 30 -4220 30 {}
N -3850 60 -3850 50 {}
N -3850 50 -3740 50 {}
N -3850 120 -4220 120 {}
N -3850 150 -3850 140 {}
N -3850 140 -3740 140 {}
N -3850 210 -4220 210 {}
N -3850 240 -3850 230 {}
N -3850 230 -3740 230 {}
N -3850 300 -4220 300 {}
N -3740 230 -3740 -500 {}
N -4220 -330 -4220 380 {}
N -4220 380 -4220 440 {}
N -4220 440 -4180 440 {}
N -3500 -260 -3490 -260 {}
N -3490 -260 -3490 -290 {}
N -3490 -290 -3500 -290 {}
N -3500 -100 -3490 -100 {}
N -3490 -100 -3490 -150 {}
N -3500 100 -3490 100 {}
N -3490 100 -3490 150 {}
N -3500 300 -3490 300 {}
N -3490 300 -3490 250 {}
N -3500 -290 -3500 -560 {}
N -3500 -230 -3500 -130 {}
N -3500 -70 -3500 70 {}
N -3500 130 -3500 270 {}
N -3500 330 -3500 640 {}
N -3540 -260 -3570 -260 {}
N -3540 300 -3570 300 {}
N -3540 -100 -3540 100 {}
N -3540 0 -3570 0 {}
N -3500 0 -3380 0 {}
N -3010 -390 -3010 -400 {}
N -3010 -400 -2900 -400 {}
N -3010 -330 -3380 -330 {}
N -3010 -300 -3010 -310 {}
N -3010 -310 -2900 -310 {}
N -3010 -240 -3380 -240 {}
N -3010 -210 -3010 -220 {}
N -3010 -220 -2900 -220 {}
N -3010 -150 -3380 -150 {}
N -3010 -120 -3010 -130 {}
N -3010 -130 -2900 -130 {}
N -3010 -60 -3380 -60 {}
N -2900 -130 -2900 -500 {}
N -3380 -330 -3380 380 {}
N -3380 380 -3380 440 {}
N -3380 440 -3340 440 {}
N -2660 -260 -2650 -260 {}
N -2650 -260 -2650 -290 {}
N -2650 -290 -2660 -290 {}
N -2660 -100 -2650 -100 {}
N -2650 -100 -2650 -150 {}
N -2660 100 -2650 100 {}
N -2650 100 -2650 150 {}
N -2660 300 -2650 300 {}
N -2650 300 -2650 250 {}
N -2660 -290 -2660 -560 {}
N -2660 -230 -2660 -130 {}
N -2660 -70 -2660 70 {}
N -2660 130 -2660 270 {}
N -2660 330 -2660 640 {}
N -2700 -260 -2730 -260 {}
N -2700 300 -2730 300 {}
N -2700 -100 -2700 100 {}
N -2700 0 -2730 0 {}
N -2660 0 -2540 0 {}
N -2170 -390 -2170 -400 {}
N -2170 -400 -2060 -400 {}
N -2170 -330 -2540 -330 {}
N -2170 -300 -2170 -310 {}
N -2170 -310 -2060 -310 {}
N -2170 -240 -2540 -240 {}
N -2060 -310 -2060 -500 {}
N -2540 -330 -2540 380 {}
N -2540 380 -2540 440 {}
N -2600 440 -2500 440 {}
N -1820 -260 -1810 -260 {}
N -1810 -260 -1810 -290 {}
N -1810 -290 -1820 -290 {}
N -1820 -100 -1810 -100 {}
N -1810 -100 -1810 -150 {}
N -1820 100 -1810 100 {}
N -1810 100 -1810 150 {}
N -1820 300 -1810 300 {}
N -1810 300 -1810 250 {}
N -1820 -290 -1820 -560 {}
N -1820 -230 -1820 -130 {}
N -1820 -70 -1820 70 {}
N -1820 130 -1820 270 {}
N -1820 330 -1820 640 {}
N -1860 -260 -1890 -260 {}
N -1860 300 -1890 300 {}
N -1860 -100 -1860 100 {}
N -1860 0 -1890 0 {}
N -1820 0 -1700 0 {}
N -1330 -390 -1330 -400 {}
N -1330 -400 -1220 -400 {}
N -1330 -330 -1700 -330 {}
N -1220 -400 -1220 -500 {}
N -1700 -330 -1700 380 {}
N -1700 380 -1700 440 {}
N -1760 440 -1660 440 {}
N -980 -260 -970 -260 {}
N -970 -260 -970 -290 {}
N -970 -290 -980 -290 {}
N -980 -100 -970 -100 {}
N -970 -100 -970 -150 {}
N -980 100 -970 100 {}
N -970 100 -970 150 {}
N -980 300 -970 300 {}
N -970 300 -970 250 {}
N -980 -290 -980 -560 {}
N -980 -230 -980 -130 {}
N -980 -70 -980 70 {}
N -980 130 -980 270 {}
N -980 330 -980 640 {}
N -1020 -260 -1050 -260 {}
N -1020 300 -1050 300 {}
N -1020 -100 -1020 100 {}
N -1020 0 -1050 0 {}
N -980 0 -860 0 {}
N -490 -390 -490 -400 {}
N -490 -400 -380 -400 {}
N -490 -330 -860 -330 {}
N -380 -400 -380 -500 {}
N -860 -330 -860 380 {}
N -860 380 -860 440 {}
N -920 440 -820 440 {}
N -5100 -500 -300 -500 {}
N -300 -500 -200 -500 {}
N -200 -500 -200 -530 {}
N -200 -530 -80 -530 {}
N 5700 -260 5690 -260 {}
N 5690 -260 5690 -290 {}
N 5690 -290 5700 -290 {}
N 5700 -100 5690 -100 {}
N 5690 -100 5690 -150 {}
N 5700 100 5690 100 {}
N 5690 100 5690 150 {}
N 5700 300 5690 300 {}
N 5690 300 5690 250 {}
N 5700 -290 5700 -560 {}
N 5700 -230 5700 -130 {}
N 5700 -70 5700 70 {}
N 5700 130 5700 270 {}
N 5700 330 5700 640 {}
N 5740 -260 5770 -260 {}
N 5740 300 5770 300 {}
N 5740 -100 5740 100 {}
N 5740 0 5770 0 {}
N 5700 0 5580 0 {}
N 5210 -390 5210 -400 {}
N 5210 -400 5100 -400 {}
N 5210 -330 5580 -330 {}
N 5210 -300 5210 -310 {}
N 5210 -310 5100 -310 {}
N 5210 -240 5580 -240 {}
N 5210 -210 5210 -220 {}
N 5210 -220 5100 -220 {}
N 5210 -150 5580 -150 {}
N 5210 -120 5210 -130 {}
N 5210 -130 5100 -130 {}
N 5210 -60 5580 -60 {}
N 5210 -30 5210 -40 {}
N 5210 -40 5100 -40 {}
N 5210 30 5580 30 {}
N 5210 60 5210 50 {}
N 5210 50 5100 50 {}
N 5210 120 5580 120 {}
N 5210 150 5210 140 {}
N 5210 140 5100 140 {}
N 5210 210 5580 210 {}
N 5210 240 5210 230 {}
N 5210 230 5100 230 {}
N 5210 300 5580 300 {}
N 5100 230 5100 -500 {}
N 4690 -390 4690 -400 {}
N 4690 -400 4580 -400 {}
N 4690 -330 5060 -330 {}
N 4690 -300 4690 -310 {}
N 4690 -310 4580 -310 {}
N 4690 -240 5060 -240 {}
N 4690 -210 4690 -220 {}
N 4690 -220 4580 -220 {}
N 4690 -150 5060 -150 {}
N 4690 -120 4690 -130 {}
N 4690 -130 4580 -130 {}
N 4690 -60 5060 -60 {}
N 4690 -30 4690 -40 {}
N 4690 -40 4580 -40 {}
N 4690 30 5060 30 {}
N 4690 60 4690 50 {}
N 4690 50 4580 50 {}
N 4690 120 5060 120 {}
N 4690 150 4690 140 {}
N 4690 140 4580 140 {}
N 4690 210 5060 210 {}
N 4690 240 4690 230 {}
N 4690 230 4580 230 {}
N 4690 300 5060 300 {}
N 4580 230 4580 -500 {}
N 5580 -330 5580 380 {}
N 5060 -330 5060 380 {}
N 5580 380 5060 380 {}
N 5580 380 5580 440 {}
N 5580 440 5540 440 {}
N 4340 -260 4330 -260 {}
N 4330 -260 4330 -290 {}
N 4330 -290 4340 -290 {}
N 4340 -100 4330 -100 {}
N 4330 -100 4330 -150 {}
N 4340 100 4330 100 {}
N 4330 100 4330 150 {}
N 4340 300 4330 300 {}
N 4330 300 4330 250 {}
N 4340 -290 4340 -560 {}
N 4340 -230 4340 -130 {}
N 4340 -70 4340 70 {}
N 4340 130 4340 270 {}
N 4340 330 4340 640 {}
N 4380 -260 4410 -260 {}
N 4380 300 4410 300 {}
N 4380 -100 4380 100 {}
N 4380 0 4410 0 {}
N 4340 0 4220 0 {}
N 3850 -390 3850 -400 {}
N 3850 -400 3740 -400 {}
N 3850 -330 4220 -330 {}
N 3850 -300 3850 -310 {}
N 3850 -310 3740 -310 {}
N 3850 -240 4220 -240 {}
N 3850 -210 3850 -220 {}
N 3850 -220 3740 -220 {}
N 3850 -150 4220 -150 {}
N 3850 -120 3850 -130 {}
N 3850 -130 3740 -130 {}
N 3850 -60 4220 -60 {}
N 3850 -30 3850 -40 {}
N 3850 -40 3740 -40 {}
N 3850 30 4220 30 {}
N 3850 60 3850 50 {}
N 3850 50 3740 50 {}
N 3850 120 4220 120 {}
N 3850 150 3850 140 {}
N 3850 140 3740 140 {}
N 3850 210 4220 210 {}
N 3850 240 3850 230 {}
N 3850 230 3740 230 {}
N 3850 300 4220 300 {}
N 3740 230 3740 -500 {}
N 4220 -330 4220 380 {}
N 4220 380 4220 440 {}
N 4220 440 4180 440 {}
N 3500 -260 3490 -260 {}
N 3490 -260 3490 -290 {}
N 3490 -290 3500 -290 {}
N 3500 -100 3490 -100 {}
N 3490 -100 3490 -150 {}
N 3500 100 3490 100 {}
N 3490 100 3490 150 {}
N 3500 300 3490 300 {}
N 3490 300 3490 250 {}
N 3500 -290 3500 -560 {}
N 3500 -230 3500 -130 {}
N 3500 -70 3500 70 {}
N 3500 130 3500 270 {}
N 3500 330 3500 640 {}
N 3540 -260 3570 -260 {}
N 3540 300 3570 300 {}
N 3540 -100 3540 100 {}
N 3540 0 3570 0 {}
N 3500 0 3380 0 {}
N 3010 -390 3010 -400 {}
N 3010 -400 2900 -400 {}
N 3010 -330 3380 -330 {}
N 3010 -300 3010 -310 {}
N 3010 -310 2900 -310 {}
N 3010 -240 3380 -240 {}
N 3010 -210 3010 -220 {}
N 3010 -220 2900 -220 {}
N 3010 -150 3380 -150 {}
N 3010 -120 3010 -130 {}
N 3010 -130 2900 -130 {}
N 3010 -60 3380 -60 {}
N 2900 -130 2900 -500 {}
N 3380 -330 3380 380 {}
N 3380 380 3380 440 {}
N 3380 440 3340 440 {}
N 2660 -260 2650 -260 {}
N 2650 -260 2650 -290 {}
N 2650 -290 2660 -290 {}
N 2660 -100 2650 -100 {}
N 2650 -100 2650 -150 {}
N 2660 100 2650 100 {}
N 2650 100 2650 150 {}
N 2660 300 2650 300 {}
N 2650 300 2650 250 {}
N 2660 -290 2660 -560 {}
N 2660 -230 2660 -130 {}
N 2660 -70 2660 70 {}
N 2660 130 2660 270 {}
N 2660 330 2660 640 {}
N 2700 -260 2730 -260 {}
N 2700 300 2730 300 {}
N 2700 -100 2700 100 {}
N 2700 0 2730 0 {}
N 2660 0 2540 0 {}
N 2170 -390 2170 -400 {}
N 2170 -400 2060 -400 {}
N 2170 -330 2540 -330 {}
N 2170 -300 2170 -310 {}
N 2170 -310 2060 -310 {}
N 2170 -240 2540 -240 {}
N 2060 -310 2060 -500 {}
N 2540 -330 2540 380 {}
N 2540 380 2540 440 {}
N 2600 440 2500 440 {}
N 1820 -260 1810 -260 {}
N 1810 -260 1810 -290 {}
N 1810 -290 1820 -290 {}
N 1820 -100 1810 -100 {}
N 1810 -100 1810 -150 {}
N 1820 100 1810 100 {}
N 1810 100 1810 150 {}
N 1820 300 1810 300 {}
N 1810 300 1810 250 {}
N 1820 -290 1820 -560 {}
N 1820 -230 1820 -130 {}
N 1820 -70 1820 70 {}
N 1820 130 1820 270 {}
N 1820 330 1820 640 {}
N 1860 -260 1890 -260 {}
N 1860 300 1890 300 {}
N 1860 -100 1860 100 {}
N 1860 0 1890 0 {}
N 1820 0 1700 0 {}
N 1330 -390 1330 -400 {}
N 1330 -400 1220 -400 {}
N 1330 -330 1700 -330 {}
N 1220 -400 1220 -500 {}
N 1700 -330 1700 380 {}
N 1700 380 1700 440 {}
N 1760 440 1660 440 {}
N 980 -260 970 -260 {}
N 970 -260 970 -290 {}
N 970 -290 980 -290 {}
N 980 -100 970 -100 {}
N 970 -100 970 -150 {}
N 980 100 970 100 {}
N 970 100 970 150 {}
N 980 300 970 300 {}
N 970 300 970 250 {}
N 980 -290 980 -560 {}
N 980 -230 980 -130 {}
N 980 -70 980 70 {}
N 980 130 980 270 {}
N 980 330 980 640 {}
N 1020 -260 1050 -260 {}
N 1020 300 1050 300 {}
N 1020 -100 1020 100 {}
N 1020 0 1050 0 {}
N 980 0 860 0 {}
N 490 -390 490 -400 {}
N 490 -400 380 -400 {}
N 490 -330 860 -330 {}
N 380 -400 380 -500 {}
N 860 -330 860 380 {}
N 860 380 860 440 {}
N 920 440 820 440 {}
N 5100 -500 300 -500 {}
N 300 -500 200 -500 {}
N 200 -500 200 -530 {}
N 200 -530 80 -530 {}
N -6080 -100 -6070 -100 {}
N -6070 -100 -6070 -130 {}
N -6070 -130 -6080 -130 {}
N -6080 100 -6070 100 {}
N -6070 100 -6070 130 {}
N -6070 130 -6080 130 {}
N -6080 -130 -6080 -560 {}
N -6080 -70 -6080 70 {}
N -6120 -100 -6120 100 {}
N -6080 130 -6080 740 {}
N -6240 0 -6120 0 {}
N -6080 0 -6000 0 {}
C {lab_pin.sym} -5690 -150 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} -5690 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -5690 250 0 1 {name=l3 lab=vss}
C {lab_wire.sym} -5700 -200 0 0 {name=l4 lab=pmidp1}
C {lab_wire.sym} -5700 200 0 0 {name=l5 lab=nmidp1}
C {lab_pin.sym} -5770 -260 0 0 {name=l6 lab=enable_bar}
C {lab_pin.sym} -5770 300 0 0 {name=l7 lab=en}
C {lab_pin.sym} -5770 0 0 0 {name=l8 lab=dacp1}
C {lab_pin.sym} -4330 -150 0 1 {name=l10 lab=vrefp}
C {lab_pin.sym} -4330 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -4330 250 0 1 {name=l12 lab=vss}
C {lab_wire.sym} -4340 -200 0 0 {name=l13 lab=pmidp2}
C {lab_wire.sym} -4340 200 0 0 {name=l14 lab=nmidp2}
C {lab_pin.sym} -4410 -260 0 0 {name=l15 lab=enable_bar}
C {lab_pin.sym} -4410 300 0 0 {name=l16 lab=en}
C {lab_pin.sym} -4410 0 0 0 {name=l17 lab=dacp2}
C {lab_pin.sym} -3490 -150 0 1 {name=l19 lab=vrefp}
C {lab_pin.sym} -3490 150 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -3490 250 0 1 {name=l21 lab=vss}
C {lab_wire.sym} -3500 -200 0 0 {name=l22 lab=pmidp3}
C {lab_wire.sym} -3500 200 0 0 {name=l23 lab=nmidp3}
C {lab_pin.sym} -3570 -260 0 0 {name=l24 lab=enable_bar}
C {lab_pin.sym} -3570 300 0 0 {name=l25 lab=en}
C {lab_pin.sym} -3570 0 0 0 {name=l26 lab=dacp3}
C {lab_pin.sym} -2650 -150 0 1 {name=l28 lab=vrefp}
C {lab_pin.sym} -2650 150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -2650 250 0 1 {name=l30 lab=vss}
C {lab_wire.sym} -2660 -200 0 0 {name=l31 lab=pmidp4}
C {lab_wire.sym} -2660 200 0 0 {name=l32 lab=nmidp4}
C {lab_pin.sym} -2730 -260 0 0 {name=l33 lab=enable_bar}
C {lab_pin.sym} -2730 300 0 0 {name=l34 lab=en}
C {lab_pin.sym} -2730 0 0 0 {name=l35 lab=dacp4}
C {lab_pin.sym} -1810 -150 0 1 {name=l36 lab=vrefp}
C {lab_pin.sym} -1810 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -1810 250 0 1 {name=l38 lab=vss}
C {lab_wire.sym} -1820 -200 0 0 {name=l39 lab=pmidp5}
C {lab_wire.sym} -1820 200 0 0 {name=l40 lab=nmidp5}
C {lab_pin.sym} -1890 -260 0 0 {name=l41 lab=enable_bar}
C {lab_pin.sym} -1890 300 0 0 {name=l42 lab=en}
C {lab_pin.sym} -1890 0 0 0 {name=l43 lab=dacp5}
C {lab_pin.sym} -970 -150 0 1 {name=l44 lab=vrefp}
C {lab_pin.sym} -970 150 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -970 250 0 1 {name=l46 lab=vss}
C {lab_wire.sym} -980 -200 0 0 {name=l47 lab=pmidp6}
C {lab_wire.sym} -980 200 0 0 {name=l48 lab=nmidp6}
C {lab_pin.sym} -1050 -260 0 0 {name=l49 lab=enable_bar}
C {lab_pin.sym} -1050 300 0 0 {name=l50 lab=en}
C {lab_pin.sym} -1050 0 0 0 {name=l51 lab=en}
C {lab_pin.sym} 5690 -150 0 0 {name=l53 lab=vrefp}
C {lab_pin.sym} 5690 150 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 5690 250 0 0 {name=l55 lab=vss}
C {lab_wire.sym} 5700 -200 0 0 {name=l56 lab=pmidn1}
C {lab_wire.sym} 5700 200 0 0 {name=l57 lab=nmidn1}
C {lab_pin.sym} 5770 -260 0 1 {name=l58 lab=enable_bar}
C {lab_pin.sym} 5770 300 0 1 {name=l59 lab=en}
C {lab_pin.sym} 5770 0 0 1 {name=l60 lab=dacn1}
C {lab_pin.sym} 4330 -150 0 0 {name=l62 lab=vrefp}
C {lab_pin.sym} 4330 150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 4330 250 0 0 {name=l64 lab=vss}
C {lab_wire.sym} 4340 -200 0 0 {name=l65 lab=pmidn2}
C {lab_wire.sym} 4340 200 0 0 {name=l66 lab=nmidn2}
C {lab_pin.sym} 4410 -260 0 1 {name=l67 lab=enable_bar}
C {lab_pin.sym} 4410 300 0 1 {name=l68 lab=en}
C {lab_pin.sym} 4410 0 0 1 {name=l69 lab=dacn2}
C {lab_pin.sym} 3490 -150 0 0 {name=l71 lab=vrefp}
C {lab_pin.sym} 3490 150 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 3490 250 0 0 {name=l73 lab=vss}
C {lab_wire.sym} 3500 -200 0 0 {name=l74 lab=pmidn3}
C {lab_wire.sym} 3500 200 0 0 {name=l75 lab=nmidn3}
C {lab_pin.sym} 3570 -260 0 1 {name=l76 lab=enable_bar}
C {lab_pin.sym} 3570 300 0 1 {name=l77 lab=en}
C {lab_pin.sym} 3570 0 0 1 {name=l78 lab=dacn3}
C {lab_pin.sym} 2650 -150 0 0 {name=l80 lab=vrefp}
C {lab_pin.sym} 2650 150 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2650 250 0 0 {name=l82 lab=vss}
C {lab_wire.sym} 2660 -200 0 0 {name=l83 lab=pmidn4}
C {lab_wire.sym} 2660 200 0 0 {name=l84 lab=nmidn4}
C {lab_pin.sym} 2730 -260 0 1 {name=l85 lab=enable_bar}
C {lab_pin.sym} 2730 300 0 1 {name=l86 lab=en}
C {lab_pin.sym} 2730 0 0 1 {name=l87 lab=dacn4}
C {lab_pin.sym} 1810 -150 0 0 {name=l88 lab=vrefp}
C {lab_pin.sym} 1810 150 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1810 250 0 0 {name=l90 lab=vss}
C {lab_wire.sym} 1820 -200 0 0 {name=l91 lab=pmidn5}
C {lab_wire.sym} 1820 200 0 0 {name=l92 lab=nmidn5}
C {lab_pin.sym} 1890 -260 0 1 {name=l93 lab=enable_bar}
C {lab_pin.sym} 1890 300 0 1 {name=l94 lab=en}
C {lab_pin.sym} 1890 0 0 1 {name=l95 lab=dacn5}
C {lab_pin.sym} 970 -150 0 0 {name=l96 lab=vrefp}
C {lab_pin.sym} 970 150 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 970 250 0 0 {name=l98 lab=vss}
C {lab_wire.sym} 980 -200 0 0 {name=l99 lab=pmidn6}
C {lab_wire.sym} 980 200 0 0 {name=l100 lab=nmidn6}
C {lab_pin.sym} 1050 -260 0 1 {name=l101 lab=enable_bar}
C {lab_pin.sym} 1050 300 0 1 {name=l102 lab=en}
C {lab_pin.sym} 1050 0 0 1 {name=l103 lab=term}
C {lab_pin.sym} -6000 0 0 1 {name=l105 lab=enable_bar}
