v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -720 -500 0 0 0.6 0.6 {}
T {M4: copy of the vbp diode,
feeds the vbn diode} -190 -270 0 1 0.2 0.2 {}
T {M3: vbp diode,
4u/1u at 10 uA} 190 -270 0 0 0.2 0.2 {}
T {M1: vbn diode,
2u/1u at 10 uA} -190 -70 0 1 0.2 0.2 {}
T {M2: 4 fingers of the
vbn diode, K = 4} 190 -70 0 0 0.2 0.2 {}
T {R1: 9.9 kohm sets
10 uA at typ} 210 30 0 0 0.2 0.2 {}
T {M5, M6: minimum length,
cut switches for power-down} -170 190 0 1 0.2 0.2 {}
T {M7: pulls vbn to vss
in power-down} -400 -70 0 1 0.2 0.2 {}
T {M8: pulls vbp to vdd
in power-down} 450 -310 0 0 0.2 0.2 {}
T {M13: start-up, pulls vbp
down until vbn rises} 460 -30 0 0 0.2 0.2 {}
T {M9: minimum length,
cut switch for power-down} 820 -270 0 0 0.2 0.2 {}
T {M10: weak pull-up, below 1 uA} 820 -140 0 0 0.2 0.2 {}
T {M11: copy of the vbn diode,
shuts the start-up off} 740 60 0 0 0.2 0.2 {}
T {M12: holds the start-up
off in power-down} 1000 150 0 0 0.2 0.2 {}
T {M14, M15: inverter
for the complement} -680 -40 0 0 0.2 0.2 {}
C {ipin.sym} -700 120 0 0 {name=p1 lab=pd}
C {opin.sym} 1080 250 0 0 {name=p2 lab=vbn}
C {opin.sym} 1080 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} -720 -400 0 1 {name=p4 lab=vdd}
C {iopin.sym} -720 320 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -50 0 1 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -50 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R1 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -250 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -250 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 170 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 170 0 1 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -20 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -250 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -130 0 0 {name=M10 l=30u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 170 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 170 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -50 0 1 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 60 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 180 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -720 -400 1140 -400 {}
N -720 320 1140 320 {}
N -100 -250 -110 -250 {}
N -110 -250 -110 -280 {}
N -110 -280 -100 -280 {}
N 100 -250 110 -250 {}
N 110 -250 110 -280 {}
N 110 -280 100 -280 {}
N -100 -280 -100 -400 {}
N 100 -280 100 -400 {}
N -60 -250 60 -250 {}
N 20 -250 20 -180 {}
N 20 -180 100 -180 {}
N -100 -50 -110 -50 {}
N -110 -50 -110 0 {}
N 100 -50 110 -50 {}
N 110 -50 110 0 {}
N -100 -220 -100 -80 {}
N 100 -220 100 -80 {}
N -60 -50 60 -50 {}
N -20 -50 -20 -120 {}
N -20 -120 -100 -120 {}
N 100 -20 100 30 {}
N -100 170 -90 170 {}
N -90 170 -90 200 {}
N -90 200 -100 200 {}
N 100 170 90 170 {}
N 90 170 90 200 {}
N 90 200 100 200 {}
N -100 -20 -100 140 {}
N 100 90 100 140 {}
N -100 200 -100 320 {}
N 100 200 100 320 {}
N 140 170 170 170 {}
N -360 -20 -350 -20 {}
N -350 -20 -350 10 {}
N -350 10 -360 10 {}
N -360 -50 -360 -120 {}
N -360 -120 -100 -120 {}
N -360 10 -360 320 {}
N 400 -250 390 -250 {}
N 390 -250 390 -280 {}
N 390 -280 400 -280 {}
N 400 -280 400 -400 {}
N 400 -220 400 -180 {}
N 400 -180 100 -180 {}
N 440 -250 470 -250 {}
N 400 -50 390 -50 {}
N 390 -50 390 -20 {}
N 390 -20 400 -20 {}
N 400 -80 400 -180 {}
N 400 -20 400 320 {}
N 720 -250 730 -250 {}
N 730 -250 730 -280 {}
N 730 -280 720 -280 {}
N 720 -130 730 -130 {}
N 730 -130 730 -80 {}
N 720 170 730 170 {}
N 730 170 730 200 {}
N 730 200 720 200 {}
N 920 170 930 170 {}
N 930 170 930 200 {}
N 930 200 920 200 {}
N 720 -280 720 -400 {}
N 720 -220 720 -160 {}
N 720 -100 720 140 {}
N 720 0 920 0 {}
N 920 0 920 140 {}
N 720 200 720 320 {}
N 920 200 920 320 {}
N 440 -50 720 -50 {}
N -400 -20 -430 -20 {}
N 680 -250 650 -250 {}
N 880 170 850 170 {}
N 680 -130 650 -130 {}
N 0 -50 0 250 {}
N 0 250 640 250 {}
N 640 250 640 170 {}
N 640 170 680 170 {}
N 640 250 1080 250 {}
N 400 -180 560 -180 {}
N 560 -180 560 -340 {}
N 560 -340 1080 -340 {}
N 1080 -340 1080 -180 {}
N -600 60 -590 60 {}
N -590 60 -590 30 {}
N -590 30 -600 30 {}
N -600 180 -590 180 {}
N -590 180 -590 210 {}
N -590 210 -600 210 {}
N -600 30 -600 -400 {}
N -600 210 -600 320 {}
N -600 90 -600 150 {}
N -640 60 -640 180 {}
N -700 120 -640 120 {}
N -600 120 -480 120 {}
N -480 120 -480 170 {}
N -480 170 -140 170 {}
C {lab_pin.sym} -110 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 100 10 0 0 {name=l3 lab=source2}
C {lab_wire.sym} -100 60 0 0 {name=l4 lab=cut1}
C {lab_wire.sym} 100 120 0 0 {name=l5 lab=cut2}
C {lab_pin.sym} 170 170 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} 470 -250 0 1 {name=l7 lab=pdb}
C {lab_pin.sym} 730 -80 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 720 -190 0 0 {name=l9 lab=pullup}
C {lab_wire.sym} 800 0 0 0 {name=l10 lab=start}
C {lab_pin.sym} -430 -20 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 650 -250 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 850 170 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 650 -130 0 0 {name=l14 lab=vss}
C {lab_wire.sym} 0 230 0 0 {name=l15 lab=vbn}
C {lab_wire.sym} -540 120 0 0 {name=l16 lab=pdb}
