v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -800 -440 0 0 0.6 0.6 {}
T {M1: input pair, 25 um^2 at L = 0.25 um for matching} -560 -40 0 0 0.2 0.2 {}
T {M2: input pair, as M1} 200 -40 0 0 0.2 0.2 {}
T {R1: load, 2.3 kohm, gain 5 at slow with tau under 0.15 ns at cold} -560 -250 0 0 0.2 0.2 {}
T {R2: load, as R1} 200 -250 0 0 0.2 0.2 {}
T {M7: bleed, 5 units of M13 at half length, 47 uA, a quarter of its side's current, so the load can be larger for the same drop} -720 -250 0 0 0.2 0.2 {}
T {M8: bleed, as M7} 320 -200 0 0 0.2 0.2 {}
T {M3: tail, 39 units of the local diode, 368 uA at typ for gm over output capacitance} 60 120 0 0 0.2 0.2 {}
T {M4: minimum length, cut switch for power-down, shared by M3 and M10} 60 230 0 0 0.2 0.2 {}
T {C1, C2: output wire estimates} 330 80 0 0 0.2 0.2 {}
T {M9: local source, four units of the bias PMOS, the preamp's only gate on vbp} -560 60 0 0 0.2 0.2 {}
T {M10: local diode, four units of the bias diode, keeps the tail's gate off vbn for a fast bias start-up} -560 230 0 0 0.2 0.2 {}
T {M11: holds the local diode at zero in power-down, minimum size} -560 290 0 0 0.2 0.2 {}
T {M12: one unit of the local diode, feeds M13} -240 20 0 0 0.2 0.2 {}
T {M13: bleed gate diode, one unit of the bias PMOS, keeps the latch's kick through M7 and M8 off vbp} -720 -280 0 0 0.2 0.2 {}
T {M14: pulls the bleed gates to vdd in power-down, minimum size} -720 -110 0 0 0.2 0.2 {}
T {M5, M6: pd inverter, minimum size} -760 20 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 300 0 0 1 {name=p2 lab=inn}
C {opin.sym} 520 -60 0 0 {name=p3 lab=outp}
C {opin.sym} 520 -100 0 0 {name=p4 lab=outn}
C {ipin.sym} -760 160 0 0 {name=p6 lab=pd}
C {iopin.sym} -800 -300 0 1 {name=p7 lab=vdd}
C {iopin.sym} -800 360 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=M1 l=0.25u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 1 {name=M2 l=0.25u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -130 -170 0 1 {name=R1 w=1u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 130 -170 0 0 {name=R2 w=1u l=8.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=M3 l=1u w=2u ng=1 m=39 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 250 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 -170 0 0 {name=M7 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -170 0 1 {name=M8 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} -400 80 0 0 {name=p9 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 80 0 0 {name=M9 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 170 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 190 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -170 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -170 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 380 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 460 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N -800 -300 560 -300 {}
N -800 360 560 360 {}
N -130 0 -120 0 {}
N -120 0 -120 50 {}
N 130 0 120 0 {}
N 120 0 120 50 {}
N -130 -200 -130 -300 {}
N 130 -200 130 -300 {}
N -130 -140 -130 -100 {}
N -130 -100 -130 -30 {}
N 130 -140 130 -60 {}
N 130 -60 130 -30 {}
N 0 140 10 140 {}
N 10 140 10 190 {}
N 0 250 10 250 {}
N 10 250 10 280 {}
N 10 280 0 280 {}
N -130 30 -130 70 {}
N -130 70 0 70 {}
N 0 70 130 70 {}
N 130 70 130 30 {}
N 0 70 0 110 {}
N 0 170 0 200 {}
N 0 200 0 220 {}
N 0 280 0 360 {}
N -400 0 -170 0 {}
N 300 0 170 0 {}
N -130 -100 520 -100 {}
N 130 -60 520 -60 {}
N 380 -60 380 -30 {}
N 460 -100 460 -30 {}
N 380 30 380 360 {}
N 460 30 460 360 {}
N -600 100 -590 100 {}
N -590 100 -590 70 {}
N -590 70 -600 70 {}
N -600 220 -590 220 {}
N -590 220 -590 250 {}
N -590 250 -600 250 {}
N -600 70 -600 -300 {}
N -600 250 -600 360 {}
N -600 130 -600 190 {}
N -640 100 -640 220 {}
N -760 160 -640 160 {}
N -600 160 -500 160 {}
N -500 160 -500 250 {}
N -500 250 -40 250 {}
N -250 -200 -250 -300 {}
N -250 -170 -240 -170 {}
N -240 -170 -240 -200 {}
N -240 -200 -250 -200 {}
N -250 -140 -250 -100 {}
N -250 -100 -130 -100 {}
N -380 -170 -290 -170 {}
N 250 -200 250 -300 {}
N 250 -170 240 -170 {}
N 240 -170 240 -200 {}
N 240 -200 250 -200 {}
N 250 -140 250 -60 {}
N 290 -170 310 -170 {}
N -280 50 -280 40 {}
N -280 80 -270 80 {}
N -270 80 -270 50 {}
N -270 50 -280 50 {}
N -400 80 -320 80 {}
N -280 110 -280 140 {}
N -320 170 -320 140 {}
N -320 140 -280 140 {}
N -280 140 -40 140 {}
N -280 170 -270 170 {}
N -270 170 -270 190 {}
N -280 200 -180 200 {}
N -180 200 0 200 {}
N -380 160 -380 140 {}
N -380 140 -320 140 {}
N -380 220 -380 240 {}
N -380 190 -370 190 {}
N -370 190 -370 220 {}
N -370 220 -380 220 {}
N -440 190 -420 190 {}
N -420 -200 -420 -300 {}
N -420 -170 -410 -170 {}
N -410 -170 -410 -200 {}
N -410 -200 -420 -200 {}
N -460 -170 -460 -140 {}
N -460 -140 -420 -140 {}
N -420 -140 -380 -140 {}
N -380 -140 -380 -170 {}
N -520 -200 -520 -300 {}
N -520 -170 -510 -170 {}
N -510 -170 -510 -200 {}
N -510 -200 -520 -200 {}
N -520 -140 -460 -140 {}
N -580 -170 -560 -170 {}
N -180 50 -180 40 {}
N -180 110 -180 200 {}
N -240 80 -220 80 {}
N -180 80 -170 80 {}
C {lab_pin.sym} -120 50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 120 50 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 10 190 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 0 90 0 0 {name=l4 lab=tail}
C {lab_wire.sym} 0 195 0 0 {name=l5 lab=cut}
C {lab_wire.sym} -540 160 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 310 -170 0 1 {name=l7 lab=bleed}
C {lab_pin.sym} -280 40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -270 190 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -380 240 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -440 190 0 0 {name=l12 lab=pd}
C {lab_wire.sym} -200 140 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} -580 -170 0 0 {name=l14 lab=pdb}
C {lab_wire.sym} -340 -170 0 0 {name=l15 lab=bleed}
C {lab_pin.sym} -180 40 0 1 {name=l16 lab=bleed}
C {lab_pin.sym} -240 80 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} -170 80 0 1 {name=l18 lab=vss}
