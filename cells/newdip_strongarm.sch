v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with SR output latch} -780 -540 0 0 0.6 0.6 {}
T {M1, M2: input pair, 1.5 um^2,
offset divided by the preamp gain} -560 -60 0 0 0.2 0.2 {}
T {M3: clocked tail, minimum length} 110 150 0 0 0.2 0.2 {}
T {M4 to M7: latch,
L = 0.2 um against
length mismatch} -90 -380 0 0 0.2 0.2 {}
T {M8 to M11: reset to vdd, minimum size} -600 -260 0 0 0.2 0.2 {}
T {C1, C2: wire estimate} -520 -150 0 0 0.2 0.2 {}
T {M12 to M15: buffers, hide the SR state from the latch} 700 -450 0 0 0.2 0.2 {}
T {M16 to M23: SR latch NOR gates, 2x pmos for the series pull-up} 1060 -450 0 0 0.2 0.2 {}
T {C3, C4: output wire estimates} 1580 150 0 0 0.2 0.2 {}
C {ipin.sym} -640 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 640 0 0 1 {name=p2 lab=inn}
C {ipin.sym} -640 160 0 0 {name=p3 lab=clk}
C {opin.sym} 1760 -40 0 0 {name=p4 lab=outp}
C {opin.sym} 1760 -10 0 0 {name=p5 lab=outn}
C {iopin.sym} -780 -420 0 1 {name=p6 lab=vdd}
C {iopin.sym} -780 260 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=M1 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 1 {name=M2 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -130 0 1 {name=M4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -130 0 0 {name=M5 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -280 0 1 {name=M6 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -280 0 0 {name=M7 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -340 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -340 0 1 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -340 0 1 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -340 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -220 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -340 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 80 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -340 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -220 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 80 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 80 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -280 -140 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 -140 0 1 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1620 60 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1700 60 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
N -780 -420 1820 -420 {}
N -780 260 1820 260 {}
N -160 0 -150 0 {}
N -150 0 -150 50 {}
N 160 0 150 0 {}
N 150 0 150 50 {}
N 0 160 10 160 {}
N 10 160 10 190 {}
N 10 190 0 190 {}
N -160 30 -160 100 {}
N -160 100 160 100 {}
N 160 100 160 30 {}
N 0 100 0 130 {}
N 0 190 0 260 {}
N -640 0 -200 0 {}
N 640 0 200 0 {}
N -640 160 -40 160 {}
N -160 -130 -170 -130 {}
N -170 -130 -170 -80 {}
N 160 -130 170 -130 {}
N 170 -130 170 -80 {}
N -160 -280 -170 -280 {}
N -170 -280 -170 -310 {}
N -170 -310 -160 -310 {}
N 160 -280 170 -280 {}
N 170 -280 170 -310 {}
N 170 -310 160 -310 {}
N -160 -310 -160 -420 {}
N 160 -310 160 -420 {}
N -160 -250 -160 -160 {}
N 160 -250 160 -160 {}
N -160 -100 -160 -30 {}
N 160 -100 160 -30 {}
N -120 -280 -120 -130 {}
N 120 -280 120 -130 {}
N -120 -190 160 -190 {}
N 120 -225 -160 -225 {}
N -360 -340 -350 -340 {}
N -350 -340 -350 -370 {}
N -350 -370 -360 -370 {}
N -540 -340 -530 -340 {}
N -530 -340 -530 -370 {}
N -530 -370 -540 -370 {}
N 360 -340 350 -340 {}
N 350 -340 350 -370 {}
N 350 -370 360 -370 {}
N 540 -340 530 -340 {}
N 530 -340 530 -370 {}
N 530 -370 540 -370 {}
N -360 -370 -360 -420 {}
N -540 -370 -540 -420 {}
N 360 -370 360 -420 {}
N 540 -370 540 -420 {}
N -360 -310 -360 -210 {}
N -360 -210 -160 -210 {}
N 360 -310 360 -210 {}
N 360 -210 160 -210 {}
N -540 -310 -540 -70 {}
N -540 -70 -160 -70 {}
N 540 -310 540 -70 {}
N 540 -70 160 -70 {}
N -400 -340 -430 -340 {}
N -580 -340 -610 -340 {}
N 400 -340 430 -340 {}
N 580 -340 610 -340 {}
N -280 -170 -280 -210 {}
N 280 -170 280 -210 {}
N 820 -340 830 -340 {}
N 830 -340 830 -370 {}
N 830 -370 820 -370 {}
N 820 -220 830 -220 {}
N 830 -220 830 -190 {}
N 830 -190 820 -190 {}
N 960 -340 970 -340 {}
N 970 -340 970 -370 {}
N 970 -370 960 -370 {}
N 960 -220 970 -220 {}
N 970 -220 970 -190 {}
N 970 -190 960 -190 {}
N 820 -370 820 -420 {}
N 820 -310 820 -250 {}
N 780 -340 780 -220 {}
N 820 -190 820 260 {}
N 960 -370 960 -420 {}
N 960 -310 960 -250 {}
N 920 -340 920 -220 {}
N 960 -190 960 260 {}
N 700 -280 780 -280 {}
N 920 -250 880 -250 {}
N 880 -250 880 -160 {}
N 880 -160 700 -160 {}
N 1120 -340 1130 -340 {}
N 1130 -340 1130 -370 {}
N 1130 -370 1120 -370 {}
N 1120 -220 1130 -220 {}
N 1130 -220 1130 -170 {}
N 1120 80 1130 80 {}
N 1130 80 1130 110 {}
N 1130 110 1120 110 {}
N 1240 80 1250 80 {}
N 1250 80 1250 110 {}
N 1250 110 1240 110 {}
N 1120 -370 1120 -420 {}
N 1120 -310 1120 -250 {}
N 1120 -190 1120 50 {}
N 1120 20 1240 20 {}
N 1240 20 1240 50 {}
N 1120 110 1120 260 {}
N 1240 110 1240 260 {}
N 1080 -220 1080 80 {}
N 960 -250 1020 -250 {}
N 1020 -250 1020 -100 {}
N 1020 -100 1080 -100 {}
N 1440 -340 1450 -340 {}
N 1450 -340 1450 -370 {}
N 1450 -370 1440 -370 {}
N 1440 -220 1450 -220 {}
N 1450 -220 1450 -170 {}
N 1440 80 1450 80 {}
N 1450 80 1450 110 {}
N 1450 110 1440 110 {}
N 1560 80 1570 80 {}
N 1570 80 1570 110 {}
N 1570 110 1560 110 {}
N 1440 -370 1440 -420 {}
N 1440 -310 1440 -250 {}
N 1440 -190 1440 50 {}
N 1440 20 1560 20 {}
N 1560 20 1560 50 {}
N 1440 110 1440 260 {}
N 1560 110 1560 260 {}
N 1400 -220 1400 80 {}
N 820 -300 1340 -300 {}
N 1340 -300 1340 -100 {}
N 1340 -100 1400 -100 {}
N 1120 -40 1760 -40 {}
N 1400 -340 1370 -340 {}
N 1370 -340 1370 -40 {}
N 1520 80 1500 80 {}
N 1500 80 1500 -40 {}
N 1440 -10 1760 -10 {}
N 1080 -340 1060 -340 {}
N 1060 -340 1060 170 {}
N 1060 170 1470 170 {}
N 1470 170 1470 -10 {}
N 1200 80 1200 170 {}
N 1620 -40 1620 30 {}
N 1700 -10 1700 30 {}
N 1620 90 1620 260 {}
N 1700 90 1700 260 {}
C {lab_pin.sym} -150 50 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 150 50 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 0 110 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -170 -80 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 170 -80 0 1 {name=l5 lab=vss}
C {lab_wire.sym} -160 -175 0 0 {name=l6 lab=latchp}
C {lab_wire.sym} 160 -175 0 0 {name=l7 lab=latchn}
C {lab_wire.sym} -160 -40 0 0 {name=l8 lab=drainp}
C {lab_wire.sym} 160 -40 0 0 {name=l9 lab=drainn}
C {lab_pin.sym} -430 -340 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -610 -340 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 430 -340 0 1 {name=l12 lab=clk}
C {lab_pin.sym} 610 -340 0 1 {name=l13 lab=clk}
C {lab_pin.sym} -280 -110 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 700 -280 0 0 {name=l16 lab=latchp}
C {lab_pin.sym} 700 -160 0 0 {name=l17 lab=latchn}
C {lab_wire.sym} 820 -280 0 0 {name=l18 lab=setp}
C {lab_pin.sym} 1130 -170 0 1 {name=l19 lab=vdd}
C {lab_wire.sym} 1120 -270 0 0 {name=l20 lab=stackp}
C {lab_wire.sym} 1000 -250 0 0 {name=l21 lab=setn}
C {lab_pin.sym} 1450 -170 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 1440 -270 0 0 {name=l23 lab=stackn}
