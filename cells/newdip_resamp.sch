v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue amplifier: folded cascode, Miller second stage, SC common-mode feedback} -2660 -920 0 0 0.6 0.6 {}
T {M5, M6: folding sources, 11 fingers of the
vbp diode, 104 uA at their low drain voltage} -330 -760 0 0 0.2 0.2 {}
T {M7, M8: folded cascodes,
40 uA at 0.25 V below vdd} -460 -650 0 1 0.2 0.2 {}
T {M1, M2: input pair,
40 um^2 for 0.8 mV sigma} -110 -580 0 0 0.2 0.2 {}
T {M3: tail, 15 fingers of the vbn diode,
130 uA at its low drain voltage} 60 -360 0 0 0.2 0.2 {}
T {M12, M13: first-stage load
cascodes, gate at vcm, for gain} -640 -420 0 1 0.2 0.2 {}
T {M9, M10: first-stage loads, diodes for
the common mode through R and C} -640 -200 0 1 0.2 0.2 {}
T {R1, R2: common-mode sense,
1 Mohm keeps the first-stage gain} -130 -180 0 0 0.2 0.2 {}
T {C1, C2: 20 fF, bypass
for the common-mode sense} -130 -140 0 0 0.2 0.2 {}
T {M22, M24: output loads,
4 fingers of the vbp diode} -870 -770 0 0 0.2 0.2 {}
T {M23, M25: output loads set by the
CMFB, 4 fingers of the vbp diode} -1300 -770 0 0 0.2 0.2 {}
T {M19, M20: output cascodes, gate at
vcm, wide for the output swing} -990 -470 0 1 0.2 0.2 {}
T {M17, M18: output drivers, 2x the first-stage
load, 80 uA for the second pole} -960 -250 0 1 0.2 0.2 {}
T {C3, C4: Miller, 150 fF,
sets beta f_u near 50 MHz} -690 -680 0 0 0.2 0.2 {}
T {R3, R4: nulling resistors,
about 1/gm of the driver} -830 -120 0 0 0.2 0.2 {}
T {C13, C14: first-stage
output wire estimates} -640 -190 0 0 0.2 0.2 {}
T {M4, M11, M16, M21: minimum length,
cut switches for power-down} -600 280 0 0 0.2 0.2 {}
T {M14: 1u/1u diode at 10 uA,
folding node 0.25 V below vdd} 1460 -760 0 0 0.2 0.2 {}
T {M15: copy of the
vbn diode, 10 uA} 1460 -420 0 0 0.2 0.2 {}
T {M35 to M38: output reset to vcm,
wide for 0.4 V of gate drive at cold} 1660 -560 0 0 0.2 0.2 {}
T {C11, C12: output
wire estimates} 2500 -120 0 0 0.2 0.2 {}
T {C7, C8: CMFB hold, 100 fF,
set to vcm - vbp in reset} 2280 20 0 0 0.2 0.2 {}
T {M26: turns the output
loads off in power-down} 1580 -90 0 0 0.2 0.2 {}
T {M40, M41: refresh the hold capacitors
in reset, complementary} 1680 350 0 0 0.2 0.2 {}
T {M39: equalizes the output
drivers in reset} 2500 190 0 0 0.2 0.2 {}
T {M27 to M30: summing-node switches,
wide for 0.4 V of drive at cold} -2040 -590 0 0 0.2 0.2 {}
T {C9, C10: summing-node
wire estimates} -1880 -160 0 0 0.2 0.2 {}
T {M31 to M34: reset to vcm, wide
for 0.4 V of gate drive at cold} -1700 -80 0 0 0.2 0.2 {}
T {Cfp_1 to Cfp_4: Cf, 4 units of Cu = 15 fF
for a gain of 32 Cu / 4 Cu = 8, own mismatch draw each} -1400 -50 0 0 0.2 0.2 {}
T {Cfn_1 to Cfn_4: Cf, 4 units of Cu = 15 fF
for a gain of 32 Cu / 4 Cu = 8, own mismatch draw each} -1400 370 0 0 0.2 0.2 {}
T {M42 to M47: inverters
for the complements} -2640 -790 0 0 0.2 0.2 {}
C {ipin.sym} -2620 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -2620 -60 0 0 {name=p2 lab=inn}
C {opin.sym} 2680 -420 0 0 {name=p3 lab=outp}
C {opin.sym} 2680 -320 0 0 {name=p4 lab=outn}
C {ipin.sym} -2620 -560 0 0 {name=p5 lab=amp}
C {ipin.sym} -2620 -530 0 0 {name=p6 lab=rst}
C {ipin.sym} -2620 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -2620 280 0 0 {name=p8 lab=vbn}
C {ipin.sym} -2620 320 0 0 {name=p9 lab=vbp}
C {ipin.sym} -2620 -590 0 0 {name=p10 lab=pd}
C {iopin.sym} -2660 -820 0 1 {name=p11 lab=vdd}
C {iopin.sym} -2660 420 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -470 0 0 {name=M1 l=1u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -470 0 1 {name=M2 l=1u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -350 0 0 {name=M3 l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -700 0 0 {name=M5 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -700 0 1 {name=M6 l=1u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -560 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -560 0 1 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -200 0 1 {name=M9 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=M10 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -280 -290 0 1 {name=R1 w=0.5u l=338u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 -290 0 0 {name=R2 w=0.5u l=338u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -220 -290 0 0 {name=C1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 220 -290 0 1 {name=C2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -400 0 0 {name=M12 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -400 0 1 {name=M13 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -680 0 1 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -480 0 1 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 1 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -330 0 0 {name=M17 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -330 0 1 {name=M18 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -520 0 1 {name=M19 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -520 0 0 {name=M20 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 200 0 0 {name=M21 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -700 0 1 {name=M22 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -700 0 1 {name=M23 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -700 0 0 {name=M24 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -700 0 0 {name=M25 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -620 0 1 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 -620 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -490 0 0 {name=R3 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -700 -490 0 1 {name=R4 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1400 -120 0 0 {name=Cfp_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 -120 0 0 {name=Cfp_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 -120 0 0 {name=Cfp_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1160 -120 0 0 {name=Cfp_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1400 300 0 0 {name=Cfn_1 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1320 300 0 0 {name=Cfn_2 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 300 0 0 {name=Cfn_3 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1160 300 0 0 {name=Cfn_4 model=cap_cmim w=3.11u l=3.11u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -420 0 0 {name=M27 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1780 -420 0 1 {name=M28 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 0 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1780 0 0 1 {name=M30 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1720 -270 0 0 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -270 0 1 {name=M32 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1720 150 0 0 {name=M33 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 150 0 1 {name=M34 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -360 0 0 {name=M35 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -360 0 1 {name=M36 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -260 0 0 {name=M37 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -260 0 1 {name=M38 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 240 0 0 {name=M39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 -60 0 0 {name=C7 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 40 0 0 {name=C8 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 180 0 1 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2520 -700 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2520 -600 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2360 -700 0 0 {name=M44 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2360 -600 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -700 0 0 {name=M46 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -600 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1900 -250 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1900 170 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 -330 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 -230 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 -330 0 1 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -560 -330 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
N -2660 -820 2760 -820 {}
N -2660 420 2760 420 {}
N -400 -700 -390 -700 {}
N -390 -700 -390 -730 {}
N -390 -730 -400 -730 {}
N 400 -700 390 -700 {}
N 390 -700 390 -730 {}
N 390 -730 400 -730 {}
N -400 -560 -390 -560 {}
N -390 -560 -390 -610 {}
N 400 -560 390 -560 {}
N 390 -560 390 -610 {}
N -400 -730 -400 -820 {}
N 400 -730 400 -820 {}
N -400 -670 -400 -590 {}
N 400 -670 400 -590 {}
N -440 -700 -470 -700 {}
N 440 -700 470 -700 {}
N -440 -560 -470 -560 {}
N 440 -560 470 -560 {}
N -140 -470 -130 -470 {}
N -130 -470 -130 -420 {}
N 140 -470 130 -470 {}
N 130 -470 130 -420 {}
N -140 -500 -140 -640 {}
N -140 -640 -400 -640 {}
N 140 -500 140 -640 {}
N 140 -640 400 -640 {}
N -140 -440 -140 -410 {}
N -140 -410 0 -410 {}
N 140 -440 140 -410 {}
N 140 -410 0 -410 {}
N -180 -470 -210 -470 {}
N 180 -470 210 -470 {}
N 0 -350 10 -350 {}
N 10 -350 10 -300 {}
N 0 -410 0 -380 {}
N -40 -350 -70 -350 {}
N -400 -400 -390 -400 {}
N -390 -400 -390 -350 {}
N 400 -400 390 -400 {}
N 390 -400 390 -350 {}
N -400 -200 -410 -200 {}
N -410 -200 -410 -150 {}
N 400 -200 410 -200 {}
N 410 -200 410 -150 {}
N -400 -530 -400 -430 {}
N 400 -530 400 -430 {}
N -400 -370 -400 -230 {}
N 400 -370 400 -230 {}
N -440 -400 -470 -400 {}
N 440 -400 470 -400 {}
N -360 -200 360 -200 {}
N -400 -460 -220 -460 {}
N -220 -460 -220 -320 {}
N 400 -460 220 -460 {}
N 220 -460 220 -320 {}
N -280 -460 -280 -320 {}
N 280 -460 280 -320 {}
N -280 -260 -280 -200 {}
N 280 -260 280 -200 {}
N -220 -260 -220 -200 {}
N 220 -260 220 -200 {}
N -940 -700 -930 -700 {}
N -930 -700 -930 -730 {}
N -930 -730 -940 -730 {}
N 940 -700 930 -700 {}
N 930 -700 930 -730 {}
N 930 -730 940 -730 {}
N -1160 -700 -1150 -700 {}
N -1150 -700 -1150 -730 {}
N -1150 -730 -1160 -730 {}
N 1160 -700 1150 -700 {}
N 1150 -700 1150 -730 {}
N 1150 -730 1160 -730 {}
N -940 -730 -940 -820 {}
N 940 -730 940 -820 {}
N -1160 -730 -1160 -820 {}
N 1160 -730 1160 -820 {}
N -980 -700 -1010 -700 {}
N 980 -700 1010 -700 {}
N -1200 -700 -1230 -700 {}
N 1200 -700 1230 -700 {}
N -1160 -670 -1160 -630 {}
N -1160 -630 -940 -630 {}
N 1160 -670 1160 -630 {}
N 1160 -630 940 -630 {}
N -940 -520 -930 -520 {}
N -930 -520 -930 -470 {}
N 940 -520 930 -520 {}
N 930 -520 930 -470 {}
N -940 -330 -950 -330 {}
N -950 -330 -950 -280 {}
N 940 -330 950 -330 {}
N 950 -330 950 -280 {}
N -940 -670 -940 -550 {}
N 940 -670 940 -550 {}
N -940 -490 -940 -360 {}
N 940 -490 940 -360 {}
N -980 -520 -1010 -520 {}
N 980 -520 1010 -520 {}
N -400 -440 -700 -440 {}
N -700 -440 -700 -330 {}
N -700 -330 -900 -330 {}
N 400 -440 700 -440 {}
N 700 -440 700 -330 {}
N 700 -330 900 -330 {}
N -940 -660 -700 -660 {}
N -700 -660 -700 -650 {}
N 940 -660 700 -660 {}
N 700 -660 700 -650 {}
N -700 -590 -700 -520 {}
N 700 -590 700 -520 {}
N -700 -460 -700 -440 {}
N 700 -460 700 -440 {}
N -940 -590 -1000 -590 {}
N 940 -590 1000 -590 {}
N -560 -440 -560 -360 {}
N 560 -440 560 -360 {}
N 0 200 10 200 {}
N 10 200 10 230 {}
N 10 230 0 230 {}
N 200 200 210 200 {}
N 210 200 210 230 {}
N 210 230 200 230 {}
N -200 200 -190 200 {}
N -190 200 -190 230 {}
N -190 230 -200 230 {}
N 0 -320 0 170 {}
N -400 -170 -400 -120 {}
N -400 -120 400 -120 {}
N 400 -120 400 -170 {}
N 200 -120 200 170 {}
N -940 -300 -940 -40 {}
N -940 -40 940 -40 {}
N 940 -40 940 -300 {}
N -200 -40 -200 170 {}
N 0 230 0 420 {}
N -40 200 -70 200 {}
N 200 230 200 420 {}
N 160 200 130 200 {}
N -200 230 -200 420 {}
N -240 200 -270 200 {}
N 1420 -680 1410 -680 {}
N 1410 -680 1410 -710 {}
N 1410 -710 1420 -710 {}
N 1420 -480 1410 -480 {}
N 1410 -480 1410 -430 {}
N 1420 200 1410 200 {}
N 1410 200 1410 230 {}
N 1410 230 1420 230 {}
N 1420 -710 1420 -820 {}
N 1420 -650 1420 -510 {}
N 1460 -680 1460 -600 {}
N 1460 -600 1420 -600 {}
N 1420 -600 1360 -600 {}
N 1460 -480 1490 -480 {}
N 1420 -450 1420 170 {}
N 1420 230 1420 420 {}
N 1460 200 1490 200 {}
N 1640 -420 2680 -420 {}
N 2160 -320 2680 -320 {}
N 1700 -360 1710 -360 {}
N 1710 -360 1710 -310 {}
N 1900 -360 1890 -360 {}
N 1890 -360 1890 -410 {}
N 1700 -420 1700 -390 {}
N 1900 -420 1900 -390 {}
N 1700 -420 1900 -420 {}
N 1700 -330 1700 -270 {}
N 1700 -270 1900 -270 {}
N 1900 -270 1900 -330 {}
N 1800 -270 1800 -240 {}
N 1660 -360 1630 -360 {}
N 1940 -360 1970 -360 {}
N 2040 -420 2040 -360 {}
N 2300 -260 2310 -260 {}
N 2310 -260 2310 -210 {}
N 2500 -260 2490 -260 {}
N 2490 -260 2490 -310 {}
N 2300 -320 2300 -290 {}
N 2500 -320 2500 -290 {}
N 2300 -320 2500 -320 {}
N 2300 -230 2300 -170 {}
N 2300 -170 2500 -170 {}
N 2500 -170 2500 -230 {}
N 2400 -170 2400 -140 {}
N 2260 -260 2230 -260 {}
N 2540 -260 2570 -260 {}
N 2620 -320 2620 -260 {}
N 2120 -420 2120 -90 {}
N 2200 -320 2200 10 {}
N 2120 -30 2120 120 {}
N 2200 70 2200 120 {}
N 1560 120 2200 120 {}
N 1560 0 1570 0 {}
N 1570 0 1570 -30 {}
N 1570 -30 1560 -30 {}
N 1560 -30 1560 -820 {}
N 1560 30 1560 120 {}
N 1520 0 1490 0 {}
N 1720 180 1730 180 {}
N 1730 180 1730 230 {}
N 1920 180 1910 180 {}
N 1910 180 1910 130 {}
N 1720 120 1720 150 {}
N 1920 120 1920 150 {}
N 1720 120 1920 120 {}
N 1720 210 1720 270 {}
N 1720 270 1920 270 {}
N 1920 270 1920 210 {}
N 1820 270 1820 300 {}
N 1680 180 1650 180 {}
N 1960 180 1990 180 {}
N 2400 240 2410 240 {}
N 2410 240 2410 290 {}
N 2400 210 2400 150 {}
N 2400 270 2400 340 {}
N 2360 240 2330 240 {}
N -2000 -420 -1990 -420 {}
N -1990 -420 -1990 -370 {}
N -1800 -420 -1810 -420 {}
N -1810 -420 -1810 -470 {}
N -2000 -480 -2000 -450 {}
N -1800 -480 -1800 -450 {}
N -2000 -480 -1800 -480 {}
N -2000 -390 -2000 -330 {}
N -2000 -330 -1800 -330 {}
N -1800 -330 -1800 -390 {}
N -2040 -420 -2070 -420 {}
N -1760 -420 -1730 -420 {}
N -2620 -480 -2000 -480 {}
N -1800 -330 -1340 -330 {}
N -1900 -330 -1900 -280 {}
N -1700 -270 -1690 -270 {}
N -1690 -270 -1690 -220 {}
N -1500 -270 -1510 -270 {}
N -1510 -270 -1510 -320 {}
N -1700 -330 -1700 -300 {}
N -1500 -330 -1500 -300 {}
N -1700 -330 -1500 -330 {}
N -1700 -240 -1700 -180 {}
N -1700 -180 -1500 -180 {}
N -1500 -180 -1500 -240 {}
N -1600 -180 -1600 -150 {}
N -1740 -270 -1770 -270 {}
N -1460 -270 -1430 -270 {}
N -1400 -330 -1400 -170 {}
N -1400 -170 -1160 -170 {}
N -1400 -70 -1160 -70 {}
N -1400 -170 -1400 -150 {}
N -1400 -90 -1400 -70 {}
N -1320 -170 -1320 -150 {}
N -1320 -90 -1320 -70 {}
N -1240 -170 -1240 -150 {}
N -1240 -90 -1240 -70 {}
N -1160 -170 -1160 -150 {}
N -1160 -90 -1160 -70 {}
N -2000 0 -1990 0 {}
N -1990 0 -1990 50 {}
N -1800 0 -1810 0 {}
N -1810 0 -1810 -50 {}
N -2000 -60 -2000 -30 {}
N -1800 -60 -1800 -30 {}
N -2000 -60 -1800 -60 {}
N -2000 30 -2000 90 {}
N -2000 90 -1800 90 {}
N -1800 90 -1800 30 {}
N -2040 0 -2070 0 {}
N -1760 0 -1730 0 {}
N -2620 -60 -2000 -60 {}
N -1800 90 -1340 90 {}
N -1900 90 -1900 140 {}
N -1700 150 -1690 150 {}
N -1690 150 -1690 200 {}
N -1500 150 -1510 150 {}
N -1510 150 -1510 100 {}
N -1700 90 -1700 120 {}
N -1500 90 -1500 120 {}
N -1700 90 -1500 90 {}
N -1700 180 -1700 240 {}
N -1700 240 -1500 240 {}
N -1500 240 -1500 180 {}
N -1600 240 -1600 270 {}
N -1740 150 -1770 150 {}
N -1460 150 -1430 150 {}
N -1400 90 -1400 250 {}
N -1400 250 -1160 250 {}
N -1400 350 -1160 350 {}
N -1400 250 -1400 270 {}
N -1400 330 -1400 350 {}
N -1320 250 -1320 270 {}
N -1320 330 -1320 350 {}
N -1240 250 -1240 270 {}
N -1240 330 -1240 350 {}
N -1160 250 -1160 270 {}
N -1160 330 -1160 350 {}
N -2500 -700 -2490 -700 {}
N -2490 -700 -2490 -730 {}
N -2490 -730 -2500 -730 {}
N -2500 -600 -2490 -600 {}
N -2490 -600 -2490 -570 {}
N -2490 -570 -2500 -570 {}
N -2500 -730 -2500 -820 {}
N -2500 -670 -2500 -630 {}
N -2540 -700 -2540 -600 {}
N -2500 -570 -2500 420 {}
N -2620 -590 -2540 -590 {}
N -2540 -590 -2540 -600 {}
N -2500 -650 -2460 -650 {}
N -2340 -700 -2330 -700 {}
N -2330 -700 -2330 -730 {}
N -2330 -730 -2340 -730 {}
N -2340 -600 -2330 -600 {}
N -2330 -600 -2330 -570 {}
N -2330 -570 -2340 -570 {}
N -2340 -730 -2340 -820 {}
N -2340 -670 -2340 -630 {}
N -2380 -700 -2380 -600 {}
N -2340 -570 -2340 420 {}
N -2620 -560 -2380 -560 {}
N -2380 -560 -2380 -600 {}
N -2340 -650 -2300 -650 {}
N -2180 -700 -2170 -700 {}
N -2170 -700 -2170 -730 {}
N -2170 -730 -2180 -730 {}
N -2180 -600 -2170 -600 {}
N -2170 -600 -2170 -570 {}
N -2170 -570 -2180 -570 {}
N -2180 -730 -2180 -820 {}
N -2180 -670 -2180 -630 {}
N -2220 -700 -2220 -600 {}
N -2180 -570 -2180 420 {}
N -2620 -530 -2220 -530 {}
N -2220 -530 -2220 -600 {}
N -2180 -650 -2140 -650 {}
C {lab_pin.sym} -390 -610 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 390 -610 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -470 -700 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 470 -700 0 1 {name=l4 lab=vbp}
C {lab_pin.sym} -470 -560 0 0 {name=l5 lab=vcasp}
C {lab_pin.sym} 470 -560 0 1 {name=l6 lab=vcasp}
C {lab_wire.sym} -400 -610 0 0 {name=l7 lab=fold1}
C {lab_wire.sym} 400 -610 0 0 {name=l8 lab=fold2}
C {lab_pin.sym} -130 -420 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 130 -420 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -210 -470 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 210 -470 0 1 {name=l12 lab=sumn}
C {lab_pin.sym} 10 -300 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 0 -395 0 0 {name=l14 lab=tail}
C {lab_pin.sym} -70 -350 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} -390 -350 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 390 -350 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -410 -150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 410 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -470 -400 0 0 {name=l20 lab=vcm}
C {lab_pin.sym} 470 -400 0 1 {name=l21 lab=vcm}
C {lab_wire.sym} -400 -360 0 0 {name=l22 lab=sink1}
C {lab_wire.sym} 400 -360 0 0 {name=l23 lab=sink2}
C {lab_wire.sym} -400 -500 0 0 {name=l24 lab=mid1}
C {lab_wire.sym} 400 -500 0 0 {name=l25 lab=mid2}
C {lab_wire.sym} -320 -200 0 0 {name=l26 lab=cmsense}
C {lab_pin.sym} -1010 -700 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1010 -700 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} -1230 -700 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 1230 -700 0 1 {name=l30 lab=vctrl}
C {lab_pin.sym} -930 -470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 930 -470 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -950 -280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 950 -280 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -1010 -520 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 1010 -520 0 1 {name=l36 lab=vcm}
C {lab_wire.sym} -940 -400 0 0 {name=l37 lab=casc_n}
C {lab_wire.sym} 940 -400 0 0 {name=l38 lab=casc_p}
C {lab_wire.sym} -700 -560 0 0 {name=l39 lab=zero_n}
C {lab_wire.sym} 700 -560 0 0 {name=l40 lab=zero_p}
C {lab_pin.sym} -1000 -590 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1000 -590 0 1 {name=l42 lab=outp}
C {lab_pin.sym} -560 -300 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 560 -300 0 1 {name=l44 lab=vss}
C {lab_wire.sym} 0 100 0 0 {name=l45 lab=tailcut}
C {lab_wire.sym} 260 -120 0 0 {name=l46 lab=sinkcut}
C {lab_wire.sym} -300 -40 0 0 {name=l47 lab=outcut}
C {lab_pin.sym} -70 200 0 0 {name=l48 lab=pdb}
C {lab_pin.sym} 130 200 0 0 {name=l49 lab=pdb}
C {lab_pin.sym} -270 200 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} 1410 -430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1360 -600 0 0 {name=l52 lab=vcasp}
C {lab_pin.sym} 1490 -480 0 1 {name=l53 lab=vbn}
C {lab_wire.sym} 1420 0 0 0 {name=l54 lab=biascut}
C {lab_pin.sym} 1490 200 0 1 {name=l55 lab=pdb}
C {lab_pin.sym} 1640 -420 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 2160 -320 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1710 -310 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1890 -410 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1800 -240 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 1630 -360 0 0 {name=l61 lab=rst}
C {lab_pin.sym} 1970 -360 0 1 {name=l62 lab=rstb}
C {lab_pin.sym} 2040 -300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2310 -210 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2490 -310 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2400 -140 0 1 {name=l66 lab=vcm}
C {lab_pin.sym} 2230 -260 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 2570 -260 0 1 {name=l68 lab=rstb}
C {lab_pin.sym} 2620 -200 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 1640 120 0 0 {name=l70 lab=vctrl}
C {lab_pin.sym} 1490 0 0 0 {name=l71 lab=pdb}
C {lab_pin.sym} 1730 230 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1910 130 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 1650 180 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 1990 180 0 1 {name=l76 lab=rstb}
C {lab_pin.sym} 2410 290 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2400 150 0 1 {name=l78 lab=mid1}
C {lab_pin.sym} 2400 340 0 1 {name=l79 lab=mid2}
C {lab_pin.sym} 2330 240 0 0 {name=l80 lab=rst}
C {lab_pin.sym} -1990 -370 0 1 {name=l81 lab=vss}
C {lab_pin.sym} -1810 -470 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -2070 -420 0 0 {name=l83 lab=amp}
C {lab_pin.sym} -1730 -420 0 1 {name=l84 lab=ampb}
C {lab_pin.sym} -1340 -330 0 1 {name=l85 lab=sump}
C {lab_pin.sym} -1900 -220 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -1690 -220 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -1510 -320 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} -1600 -150 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} -1770 -270 0 0 {name=l90 lab=rst}
C {lab_pin.sym} -1430 -270 0 1 {name=l91 lab=rstb}
C {lab_pin.sym} -1160 -70 0 1 {name=l92 lab=outp}
C {lab_pin.sym} -1990 50 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -1810 -50 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -2070 0 0 0 {name=l95 lab=amp}
C {lab_pin.sym} -1730 0 0 1 {name=l96 lab=ampb}
C {lab_pin.sym} -1340 90 0 1 {name=l97 lab=sumn}
C {lab_pin.sym} -1900 200 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -1690 200 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -1510 100 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} -1600 270 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} -1770 150 0 0 {name=l102 lab=rst}
C {lab_pin.sym} -1430 150 0 1 {name=l103 lab=rstb}
C {lab_pin.sym} -1160 350 0 1 {name=l104 lab=outn}
C {lab_pin.sym} -2460 -650 0 1 {name=l105 lab=pdb}
C {lab_pin.sym} -2300 -650 0 1 {name=l106 lab=ampb}
C {lab_pin.sym} -2140 -650 0 1 {name=l107 lab=rstb}
