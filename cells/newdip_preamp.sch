v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 25 um^2 at L = 0.25 um, 1.35 mV sigma with the loads} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.25u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 25 um^2 at L = 0.25 um, 1.35 mV sigma with the loads} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 2.65 kohm, 0.30 V drop at 114 uA} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=outn}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load, 2.65 kohm, 0.30 V drop at 114 uA} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M3 l=1u w=2u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
T {tail, 28 units of the bias diode, 228 uA} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=cut}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length, cut switch for power-down, 14 mV drop} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=cut}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter, minimum size} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd inverter, minimum size} 440 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=pdb}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {output wire estimate} 840 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 800 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {output wire estimate} 1240 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=vss}
