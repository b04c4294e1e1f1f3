v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -40 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 1.5 um^2, offset divided by the preamp gain} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=drainp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.25u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 1.5 um^2, offset divided by the preamp gain} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=drainn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked tail, minimum length} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, L = 0.2 um against length mismatch} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=latchp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=latchn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=drainp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch, L = 0.2 um against length mismatch} 1640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=latchn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=latchp}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=drainn}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, L = 0.2 um against length mismatch} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=latchp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=latchn}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch, L = 0.2 um against length mismatch} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=latchn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=latchp}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vdd, minimum size} 440 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=latchp}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vdd, minimum size} 840 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=latchn}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vdd, minimum size} 1240 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=drainp}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset to vdd, minimum size} 1640 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=drainn}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, hides the SR state from the latch} 2040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=setp}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=latchp}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, hides the SR state from the latch} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=setp}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=latchp}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, hides the SR state from the latch} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=setn}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=latchn}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, hides the SR state from the latch} 840 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=setn}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=latchn}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 1240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=stackp}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 1640 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=setn}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=stackp}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 2040 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=setn}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=outp}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 440 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l77 lab=stackn}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 420 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 840 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 930 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=setp}
C {lab_pin.sym} 820 870 0 0 {name=l83 lab=stackn}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 1240 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=setp}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SR latch NOR, 2x pmos for the series pull-up} 1640 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2040 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 870 0 0 {name=l93 lab=latchp}
C {lab_pin.sym} 2000 930 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 40 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l95 lab=latchn}
C {lab_pin.sym} 0 1230 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {output wire estimate} 440 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 400 1230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {output wire estimate} 840 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 800 1230 0 0 {name=l100 lab=vss}
