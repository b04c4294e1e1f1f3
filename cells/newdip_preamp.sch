v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -900 -600 0 0 0.6 0.6 {}
C {iopin.sym} -900 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -900 640 0 1 {name=p8 lab=vss}
N -900 -440 1100 -440 {}
N -900 640 1100 640 {}
C {sg13g2_pr/rppd.sym} 380 -340 0 0 {name=R1 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -340 0 1 {name=R2 w=1u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 -370 380 -440 {}
N 620 -370 620 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -340 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -340 0 1 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 -370 260 -440 {}
N 260 -340 270 -340 {}
N 270 -340 270 -370 {}
N 270 -370 260 -370 {}
N 740 -370 740 -440 {}
N 740 -340 730 -340 {}
N 730 -340 730 -370 {}
N 730 -370 740 -370 {}
C {lab_pin.sym} 220 -340 0 0 {name=l1 sig_type=std_logic lab=bleed}
C {lab_pin.sym} 780 -340 0 1 {name=l2 sig_type=std_logic lab=bleed}
N 260 -310 260 -270 {}
N 260 -270 380 -270 {}
N 740 -310 740 -270 {}
N 740 -270 620 -270 {}
N 380 -310 380 -270 {}
N 380 -270 380 -250 {}
N 380 -250 380 -170 {}
N 620 -310 620 -270 {}
N 620 -270 620 -230 {}
N 620 -230 620 -170 {}
N 380 -250 900 -250 {}
N 900 -250 1100 -250 {}
N 620 -230 980 -230 {}
N 980 -230 1100 -230 {}
C {opin.sym} 1100 -250 0 0 {name=p4 lab=outn}
C {opin.sym} 1100 -230 0 0 {name=p3 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 900 -280 2 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -310 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -170 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -140 0 0 {name=M15 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -140 0 1 {name=M16 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -140 0 0 {name=l5 sig_type=std_logic lab=casc}
C {lab_pin.sym} 660 -140 0 1 {name=l6 sig_type=std_logic lab=casc}
N 380 -140 390 -140 {}
N 390 -140 390 -100 {}
C {lab_pin.sym} 390 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
N 620 -140 610 -140 {}
N 610 -140 610 -100 {}
C {lab_pin.sym} 610 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 0 {name=M1A l=0.35u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 0 0 {name=M1B l=0.35u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -20 0 1 {name=M2B l=0.35u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -20 0 1 {name=M2A l=0.35u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -110 380 -80 {}
N 380 -80 280 -80 {}
N 280 -80 180 -80 {}
N 180 -80 180 -50 {}
C {lab_wire.sym} 280 -80 0 0 {name=l9 sig_type=std_logic lab=drainn}
N 380 -80 380 -50 {}
N 620 -110 620 -80 {}
N 620 -80 720 -80 {}
N 720 -80 820 -80 {}
N 820 -80 820 -50 {}
C {lab_wire.sym} 720 -80 0 0 {name=l10 sig_type=std_logic lab=drainp}
N 620 -80 620 -50 {}
N 180 10 180 60 {}
N 180 60 380 60 {}
N 380 10 380 60 {}
N 380 60 440 60 {}
N 440 60 500 60 {}
C {lab_wire.sym} 440 60 0 0 {name=l11 sig_type=std_logic lab=tail}
N 820 10 820 60 {}
N 820 60 620 60 {}
N 620 10 620 60 {}
N 620 60 500 60 {}
N 180 -20 190 -20 {}
N 190 -20 190 20 {}
C {lab_pin.sym} 190 20 0 1 {name=l12 sig_type=std_logic lab=vss}
N 380 -20 390 -20 {}
N 390 -20 390 20 {}
C {lab_pin.sym} 390 20 0 1 {name=l13 sig_type=std_logic lab=vss}
N 820 -20 810 -20 {}
N 810 -20 810 20 {}
C {lab_pin.sym} 810 20 0 0 {name=l14 sig_type=std_logic lab=vss}
N 620 -20 610 -20 {}
N 610 -20 610 20 {}
C {lab_pin.sym} 610 20 0 0 {name=l15 sig_type=std_logic lab=vss}
C {ipin.sym} -900 -20 0 0 {name=p1 lab=inp}
N -900 -20 140 -20 {}
C {lab_pin.sym} 340 -20 0 0 {name=l16 sig_type=std_logic lab=inp}
C {ipin.sym} 1100 -20 0 1 {name=p2 lab=inn}
N 1100 -20 860 -20 {}
C {lab_pin.sym} 660 -20 0 1 {name=l17 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=M3 l=1u w=2u ng=1 m=39 model=sg13_lv_nmos spiceprefix=X}
N 500 60 500 90 {}
C {lab_pin.sym} 460 120 0 0 {name=l18 sig_type=std_logic lab=mirror}
N 500 120 510 120 {}
N 510 120 510 160 {}
C {lab_pin.sym} 510 160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 450 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 150 500 400 {}
N 500 400 500 420 {}
N 500 480 500 640 {}
N 500 450 510 450 {}
N 510 450 510 480 {}
N 510 480 500 480 {}
C {lab_pin.sym} 460 450 0 0 {name=l20 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 230 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 90 -820 70 {}
C {lab_pin.sym} -820 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
N -820 120 -810 120 {}
N -810 120 -810 90 {}
N -810 90 -820 90 {}
N -820 260 -820 640 {}
N -820 230 -810 230 {}
N -810 230 -810 260 {}
N -810 260 -820 260 {}
N -860 120 -860 175 {}
N -860 175 -860 230 {}
C {ipin.sym} -900 175 0 0 {name=p6 lab=pd}
N -900 175 -860 175 {}
N -820 150 -820 175 {}
N -820 175 -820 200 {}
N -820 175 -780 175 {}
C {lab_pin.sym} -780 175 0 1 {name=l22 sig_type=std_logic lab=pdb}
C {ipin.sym} -900 60 0 0 {name=p9 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 120 0 0 {name=M9 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 230 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -900 60 -660 60 {}
N -660 60 -660 120 {}
N -660 120 -640 120 {}
N -600 90 -600 70 {}
C {lab_pin.sym} -600 70 0 1 {name=l23 sig_type=std_logic lab=vdd}
N -600 120 -590 120 {}
N -590 120 -590 90 {}
N -590 90 -600 90 {}
N -600 150 -600 170 {}
N -600 170 -600 200 {}
N -640 230 -650 230 {}
N -650 230 -650 170 {}
N -650 170 -600 170 {}
N -600 260 -600 400 {}
N -600 230 -590 230 {}
N -590 230 -590 270 {}
C {lab_pin.sym} -590 270 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 230 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -360 200 -360 170 {}
N -360 170 -600 170 {}
C {lab_pin.sym} -360 260 0 0 {name=l25 sig_type=std_logic lab=vss}
N -360 230 -370 230 {}
N -370 230 -370 260 {}
N -370 260 -360 260 {}
C {lab_pin.sym} -320 230 0 1 {name=l26 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 120 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 230 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 90 -220 70 {}
C {lab_pin.sym} -220 70 0 1 {name=l27 sig_type=std_logic lab=vdd}
N -220 120 -210 120 {}
N -210 120 -210 90 {}
N -210 90 -220 90 {}
N -260 120 -260 160 {}
N -260 160 -220 160 {}
N -220 150 -220 160 {}
N -220 160 -220 175 {}
N -220 175 -220 200 {}
N -360 170 -300 170 {}
N -300 170 -300 230 {}
N -300 230 -260 230 {}
C {lab_pin.sym} -300 170 0 1 {name=l28 sig_type=std_logic lab=mirror}
N -220 260 -220 400 {}
N -220 230 -210 230 {}
N -210 230 -210 270 {}
C {lab_pin.sym} -210 270 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 120 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 90 -40 70 {}
C {lab_pin.sym} -40 70 0 0 {name=l30 sig_type=std_logic lab=vdd}
N -40 120 -50 120 {}
N -50 120 -50 90 {}
N -50 90 -40 90 {}
C {lab_pin.sym} 0 120 0 1 {name=l31 sig_type=std_logic lab=pdb}
N -40 150 -40 175 {}
N -40 175 -140 175 {}
N -140 175 -220 175 {}
C {lab_pin.sym} -140 175 0 0 {name=l32 sig_type=std_logic lab=bleed}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 120 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 230 0 0 {name=M18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 320 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 90 200 70 {}
C {lab_pin.sym} 200 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 200 120 210 120 {}
N 210 120 210 90 {}
N 210 90 200 90 {}
C {lab_pin.sym} 160 120 0 0 {name=l34 sig_type=std_logic lab=bleed}
N 200 150 200 170 {}
N 200 170 200 200 {}
N 160 230 160 170 {}
N 160 170 200 170 {}
N 200 260 200 275 {}
N 200 275 200 290 {}
N 160 320 160 275 {}
N 160 275 200 275 {}
C {lab_wire.sym} 200 275 0 0 {name=l35 sig_type=std_logic lab=cascmid}
N 200 350 200 400 {}
N 200 230 210 230 {}
N 210 230 210 270 {}
C {lab_pin.sym} 210 270 0 1 {name=l36 sig_type=std_logic lab=vss}
N 200 320 210 320 {}
N 210 320 210 360 {}
C {lab_pin.sym} 210 360 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 230 0 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 200 400 170 {}
N 400 170 290 170 {}
N 290 170 200 170 {}
C {lab_pin.sym} 400 260 0 0 {name=l38 sig_type=std_logic lab=vss}
N 400 230 390 230 {}
N 390 230 390 260 {}
N 390 260 400 260 {}
C {lab_pin.sym} 440 230 0 1 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 290 170 0 0 {name=l40 sig_type=std_logic lab=casc}
C {sg13g2_pr/cap_cmim.sym} 290 300 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 290 270 290 170 {}
N 290 330 290 350 {}
C {lab_pin.sym} 290 350 0 1 {name=l41 sig_type=std_logic lab=vss}
N -600 400 -220 400 {}
N -220 400 200 400 {}
N 200 400 400 400 {}
N 400 400 500 400 {}
C {lab_wire.sym} 400 400 0 0 {name=l42 sig_type=std_logic lab=cut}
T {M7, M8: bleed sources, eight units of M13 at half length. Each carries} -880 -400 0 0 0.2 0.2 {}
T {72 uA of its side's 182 uA at typ, so the loads can be larger for the} -880 -384 0 0 0.2 0.2 {}
T {same drop.} -880 -368 0 0 0.2 0.2 {}
T {R1, R2: loads, 2.9 kohm. Gain 7 or more and an output time constant} -880 -330 0 0 0.2 0.2 {}
T {of 0.13 ns or less at every corner, with room for the drawn wiring.} -880 -314 0 0 0.2 0.2 {}
T {M15, M16: cascodes, 20u/0.13u. They hold the pair's drains, so each top} -880 -230 0 0 0.2 0.2 {}
T {plate sees the pair's gate-drain capacitance about twice and not times} -880 -214 0 0 0.2 0.2 {}
T {the gain of 7 to 9: 210 to 230 fF a side in place of 350 to 430 fF.} -880 -198 0 0 0.2 0.2 {}
T {M1A, M1B, M2A, M2B: input pair, two units of 36u/0.35u a side for a} -880 -130 0 0 0.2 0.2 {}
T {common centroid. 25 um^2 a side gives the least offset at the stage} -880 -114 0 0 0.2 0.2 {}
T {input together with the amplifier's share, and L = 0.35u keeps the} -880 -98 0 0 0.2 0.2 {}
T {length mismatch low.} -880 -82 0 0 0.2 0.2 {}
T {M3: tail, 39 units of the local diode,} 620 110 0 0 0.2 0.2 {}
T {365 uA at typ for gm over output capacitance} 620 126 0 0 0.2 0.2 {}
T {M4: minimum length, cut switch for power-down,} 640 440 0 0 0.2 0.2 {}
T {shared by M3, M10, M12 and M19} 640 456 0 0 0.2 0.2 {}
T {C1, C2: output wire estimates} 900 -140 0 0 0.2 0.2 {}
T {M5, M6: pd inverter,} -880 440 0 0 0.2 0.2 {}
T {minimum size} -880 456 0 0 0.2 0.2 {}
T {M9: local source, four units of the bias} -660 440 0 0 0.2 0.2 {}
T {PMOS, the preamp's only gate on vbp} -660 456 0 0 0.2 0.2 {}
T {M10: local diode, four units of the bias} -660 472 0 0 0.2 0.2 {}
T {diode, keeps the tail's gate off vbn} -660 488 0 0 0.2 0.2 {}
T {M11: holds the local diode at zero in} -660 504 0 0 0.2 0.2 {}
T {power-down, minimum size} -660 520 0 0 0.2 0.2 {}
T {M12: one unit of the local diode, feeds M13} -280 440 0 0 0.2 0.2 {}
T {M13: bleed gate diode, one unit of the bias} -280 456 0 0 0.2 0.2 {}
T {PMOS, keeps the latch's kick off vbp} -280 472 0 0 0.2 0.2 {}
T {M14: pulls the bleed gates to vdd in} -280 488 0 0 0.2 0.2 {}
T {power-down, minimum size} -280 504 0 0 0.2 0.2 {}
T {M17: cascode gate source, as M13} 140 440 0 0 0.2 0.2 {}
T {M18, M19: stacked diodes. Below about 1.1 V} 140 456 0 0 0.2 0.2 {}
T {M17 leaves saturation and the cascode gates} 140 472 0 0 0.2 0.2 {}
T {follow vdd less 40 mV, which keeps 0.18 V or} 140 488 0 0 0.2 0.2 {}
T {more across the pair and the cascodes} 140 504 0 0 0.2 0.2 {}
T {M20: holds the cascode gates at zero in} 140 520 0 0 0.2 0.2 {}
T {power-down, minimum size} 140 536 0 0 0.2 0.2 {}
T {C3: 200 fF, holds the cascode gates within} 140 552 0 0 0.2 0.2 {}
T {25 mV of their bias against the latch's kick} 140 568 0 0 0.2 0.2 {}
