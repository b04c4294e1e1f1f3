v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch: six segments a side and the top-plate switches} -7270 -1000 0 0 0.6 0.6 {}
T {MPA, MNA: input buffer, holds
the top booster, small so its
input edge kicks sample_bar
under 0.1 V} -7130 -660 0 0 0.2 0.2 {}
T {MPC, MNC: sets the segment
delay with CD; MNC 0.6u drives the
drawn delay_true track at the fall
of sample} -6910 -660 0 0 0.2 0.2 {}
T {MPD, MND: holds both segment
boosters; MPD 2u drives the 110 um
hold track at the fall of sample} -6530 -660 0 0 0.2 0.2 {}
T {MPE, MNE: starts the segment
boosters after the pull-downs
are off; MNE 1u ends track fast
at the fall of sample} -6310 -660 0 0 0.2 0.2 {}
T {MPF, MNF: MNF weak, keeps the
segment boost bases low until
the gates rise, delay from CF;
MPF 1u opens the gate discharge
soon after the bases are down} -6090 -660 0 0 0.2 0.2 {}
T {MPB, MNB: starts the top
booster, narrow so the edge of
sample_bar does not kick top_track
past a rail; MNB 0.3u for two
drawn halves} -5520 -660 0 0 0.2 0.2 {}
T {MPG, MNG: weak, keeps the top
boost base low until its gate
rises, delay from CG} -5100 -660 0 0 0.2 0.2 {}
T {CD: delay load, 9 fF, the
drawn track adds about 30 fF} -6790 -100 0 0 0.2 0.2 {}
T {CF: delay load of late_hold,
18 fF, damps the kicks from F
and the base holds} -5970 -100 0 0 0.2 0.2 {}
T {CG: delay load of
top_late_hold, 54 fF, keeps
MHT on until the drawn gate_top
has risen, damps the kicks
from G and MHT} -4980 -100 0 0 0.2 0.2 {}
T {MTp: top switch, boosted, linear near vcm} -940 -300 0 0 0.2 0.2 {}
T {MTn: as MTp} -760 -330 0 0 0.2 0.2 {}
T {MIT: takes the boost base to the input} -500 -360 0 1 0.2 0.2 {}
T {MCT: recharges the boost cap in hold} -160 -740 0 0 0.2 0.2 {}
T {CBT: top booster cap, 1 pF in two mirrored
30u x 11.5u halves, so the drawn gate_top wiring
still leaves 0.93 of vdd on the top-switch gates} -150 -540 0 0 0.2 0.2 {}
T {MBT: grounds the boost base in hold, 3u
keeps it within 0.1 V of vss} -160 90 0 0 0.2 0.2 {}
T {MHT: holds the base low while the gate
charges, 3u as MHp} 100 150 0 0 0.2 0.2 {}
T {MUT: weak pass-gate pull-up} 340 -600 0 0 0.2 0.2 {}
T {MKT: holds the pass gate at the input} 300 -160 0 0 0.2 0.2 {}
T {MSTT: starts the pass gate} 600 -160 0 0 0.2 0.2 {}
T {MPT: passes boost to the gate} 860 -640 0 0 0.2 0.2 {}
T {MRT: protects the pull-down from the boosted
gate} 880 -240 0 0 0.2 0.2 {}
T {MOT: gate pull-down, 1u so its edge does not
kick the gate below vss} 880 100 0 0 0.2 0.2 {}
T {MSp1: segment, 16 of 32 units of width} -4510 -300 0 0 0.2 0.2 {}
T {MSp2: segment, 8 of 32 units of width} -4330 -330 0 0 0.2 0.2 {}
T {MSp3: segment, 4 of 32 units of width} -4150 -300 0 0 0.2 0.2 {}
T {MSp4: segment, 2 of 32 units of width} -3970 -330 0 0 0.2 0.2 {}
T {MSp5: segment, 1 of 32 units of width} -3790 -300 0 0 0.2 0.2 {}
T {MSp6: segment, 1 of 32 units of width} -3610 -330 0 0 0.2 0.2 {}
T {MIp: takes the boost base to the input} -3350 -360 0 1 0.2 0.2 {}
T {MCp: recharges the boost cap in hold} -3010 -740 0 0 0.2 0.2 {}
T {CBp: segment booster cap, 500 fF for 0.88 of
vdd on the gate} -3000 -540 0 0 0.2 0.2 {}
T {MBp: grounds the boost base in hold} -3010 90 0 0 0.2 0.2 {}
T {MHp: holds the base low while the gate
charges} -2750 150 0 0 0.2 0.2 {}
T {MUp: weak pass-gate pull-up} -2510 -600 0 0 0.2 0.2 {}
T {MKp: holds the pass gate at the input} -2550 -160 0 0 0.2 0.2 {}
T {MSTp: starts the pass gate} -2250 -160 0 0 0.2 0.2 {}
T {MPp: passes boost to the gate} -1990 -640 0 0 0.2 0.2 {}
T {MRp: protects the pull-down from the boosted
gate} -1970 -240 0 0 0.2 0.2 {}
T {MLp: upper half of the pull-down NAND, opens
the gate discharge only after late_hold,
once the base has taken the gate down to vdd} -1970 150 0 0 0.2 0.2 {}
T {MOp: gate pull-down, lower half of a NAND of
hold and late_hold} -1970 330 0 0 0.2 0.2 {}
T {MQp: holds the pull-down node at vdd in
track, so MRp sees at most vin} -1590 -260 0 0 0.2 0.2 {}
T {MWp: holds the pull-down node at vdd until
late_hold rises} -1290 -60 0 0 0.2 0.2 {}
T {MSn1: as MSp1} 4510 -300 0 1 0.2 0.2 {}
T {MSn2: as MSp2} 4330 -330 0 1 0.2 0.2 {}
T {MSn3: as MSp3} 4150 -300 0 1 0.2 0.2 {}
T {MSn4: as MSp4} 3970 -330 0 1 0.2 0.2 {}
T {MSn5: as MSp5} 3790 -300 0 1 0.2 0.2 {}
T {MSn6: as MSp6} 3610 -330 0 1 0.2 0.2 {}
T {MIn: as MIp} 3350 -360 0 0 0.2 0.2 {}
T {MCn: as MCp} 3010 -740 0 1 0.2 0.2 {}
T {CBn: as CBp} 3000 -540 0 1 0.2 0.2 {}
T {MBn: as MBp} 3010 90 0 1 0.2 0.2 {}
T {MHn: as MHp} 2750 150 0 1 0.2 0.2 {}
T {MUn: as MUp} 2510 -600 0 1 0.2 0.2 {}
T {MKn: as MKp} 2550 -160 0 1 0.2 0.2 {}
T {MSTn: as MSTp} 2250 -160 0 1 0.2 0.2 {}
T {MPn: as MPp} 1990 -640 0 1 0.2 0.2 {}
T {MRn: as MRp} 1970 -240 0 1 0.2 0.2 {}
T {MLn: as MLp} 1970 150 0 1 0.2 0.2 {}
T {MOn: as MOp} 1970 330 0 1 0.2 0.2 {}
T {MQn: as MQp} 1590 -260 0 1 0.2 0.2 {}
T {MWn: as MWp} 1290 -60 0 1 0.2 0.2 {}
C {iopin.sym} -4670 120 0 1 {name=p1 lab=vinp}
C {iopin.sym} 4670 120 0 0 {name=p2 lab=vinn}
C {iopin.sym} -4470 -200 0 0 {name=p3 lab=botp1}
C {iopin.sym} -4290 -200 0 0 {name=p4 lab=botp2}
C {iopin.sym} -4110 -200 0 0 {name=p5 lab=botp3}
C {iopin.sym} -3930 -200 0 0 {name=p6 lab=botp4}
C {iopin.sym} -3750 -200 0 0 {name=p7 lab=botp5}
C {iopin.sym} -3570 -200 0 0 {name=p8 lab=botp6}
C {iopin.sym} 4470 -200 0 1 {name=p9 lab=botn1}
C {iopin.sym} 4290 -200 0 1 {name=p10 lab=botn2}
C {iopin.sym} 4110 -200 0 1 {name=p11 lab=botn3}
C {iopin.sym} 3930 -200 0 1 {name=p12 lab=botn4}
C {iopin.sym} 3750 -200 0 1 {name=p13 lab=botn5}
C {iopin.sym} 3570 -200 0 1 {name=p14 lab=botn6}
C {iopin.sym} -900 -200 0 0 {name=p15 lab=topp}
C {iopin.sym} -720 -200 0 0 {name=p16 lab=topn}
C {iopin.sym} -1100 120 0 1 {name=p17 lab=vcm}
C {ipin.sym} -7230 -400 0 0 {name=p18 lab=sample}
C {iopin.sym} -7270 -860 0 1 {name=p19 lab=vdd}
C {iopin.sym} -7270 560 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -7090 -460 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -7090 -340 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -5480 -460 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -5480 -340 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -6870 -460 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -6870 -340 0 0 {name=MNC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -6490 -460 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -6490 -340 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -6270 -460 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -6270 -340 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -6050 -460 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -6050 -340 0 0 {name=MNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -5060 -460 0 0 {name=MPG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -5060 -340 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -6730 -200 0 0 {name=CD model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -180 -460 0 0 {name=CBT model=cap_cmim w=30u l=11.5u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -640 0 0 {name=MCT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MUT l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -120 0 0 {name=MIT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MKT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MSTT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MBT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 40 0 0 {name=MHT l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -160 0 0 {name=MRT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 40 0 0 {name=MOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 0 0 0 {name=MTp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 0 0 0 {name=MTn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -3030 -460 0 0 {name=CBp model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -3050 -640 0 0 {name=MCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2030 -500 0 0 {name=MPp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2550 -500 0 0 {name=MUp l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3310 -120 0 0 {name=MIp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2550 -300 0 0 {name=MKp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2290 -300 0 0 {name=MSTp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3050 40 0 0 {name=MBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2790 40 0 0 {name=MHp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2030 -160 0 0 {name=MRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2030 260 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -4490 0 0 0 {name=MSp1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -4310 0 0 0 {name=MSp2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -4130 0 0 0 {name=MSp3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3950 0 0 0 {name=MSp4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3770 0 0 0 {name=MSp5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -3590 0 0 0 {name=MSp6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3030 -460 0 1 {name=CBn model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -640 0 1 {name=MCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 -500 0 1 {name=MPn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -500 0 1 {name=MUn l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 -120 0 1 {name=MIn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -300 0 1 {name=MKn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 -300 0 1 {name=MSTn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 40 0 1 {name=MBn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2790 40 0 1 {name=MHn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 -160 0 1 {name=MRn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 260 0 1 {name=MOn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 0 0 1 {name=MSn1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4310 0 0 1 {name=MSn2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 0 0 1 {name=MSn3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 0 0 1 {name=MSn4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3770 0 0 1 {name=MSn5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3590 0 0 1 {name=MSn6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -5910 -200 0 0 {name=CF model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -4920 -200 0 0 {name=CG model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2030 60 0 0 {name=MLp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1670 -160 0 0 {name=MQp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1370 -160 0 0 {name=MWp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 60 0 1 {name=MLn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -160 0 1 {name=MQn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1370 -160 0 1 {name=MWn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -7270 -860 4670 -860 {}
N -7270 560 4670 560 {}
N -7070 -460 -7060 -460 {}
N -7060 -460 -7060 -490 {}
N -7060 -490 -7070 -490 {}
N -7070 -340 -7060 -340 {}
N -7060 -340 -7060 -310 {}
N -7060 -310 -7070 -310 {}
N -7070 -490 -7070 -860 {}
N -7070 -430 -7070 -370 {}
N -7110 -460 -7110 -340 {}
N -7070 -310 -7070 560 {}
N -6850 -460 -6840 -460 {}
N -6840 -460 -6840 -490 {}
N -6840 -490 -6850 -490 {}
N -6850 -340 -6840 -340 {}
N -6840 -340 -6840 -310 {}
N -6840 -310 -6850 -310 {}
N -6850 -490 -6850 -860 {}
N -6850 -430 -6850 -370 {}
N -6890 -460 -6890 -340 {}
N -6850 -310 -6850 560 {}
N -6470 -460 -6460 -460 {}
N -6460 -460 -6460 -490 {}
N -6460 -490 -6470 -490 {}
N -6470 -340 -6460 -340 {}
N -6460 -340 -6460 -310 {}
N -6460 -310 -6470 -310 {}
N -6470 -490 -6470 -860 {}
N -6470 -430 -6470 -370 {}
N -6510 -460 -6510 -340 {}
N -6470 -310 -6470 560 {}
N -6250 -460 -6240 -460 {}
N -6240 -460 -6240 -490 {}
N -6240 -490 -6250 -490 {}
N -6250 -340 -6240 -340 {}
N -6240 -340 -6240 -310 {}
N -6240 -310 -6250 -310 {}
N -6250 -490 -6250 -860 {}
N -6250 -430 -6250 -370 {}
N -6290 -460 -6290 -340 {}
N -6250 -310 -6250 560 {}
N -6030 -460 -6020 -460 {}
N -6020 -460 -6020 -490 {}
N -6020 -490 -6030 -490 {}
N -6030 -340 -6020 -340 {}
N -6020 -340 -6020 -310 {}
N -6020 -310 -6030 -310 {}
N -6030 -490 -6030 -860 {}
N -6030 -430 -6030 -370 {}
N -6070 -460 -6070 -340 {}
N -6030 -310 -6030 560 {}
N -5460 -460 -5450 -460 {}
N -5450 -460 -5450 -490 {}
N -5450 -490 -5460 -490 {}
N -5460 -340 -5450 -340 {}
N -5450 -340 -5450 -310 {}
N -5450 -310 -5460 -310 {}
N -5460 -490 -5460 -860 {}
N -5460 -430 -5460 -370 {}
N -5500 -460 -5500 -340 {}
N -5460 -310 -5460 560 {}
N -5040 -460 -5030 -460 {}
N -5030 -460 -5030 -490 {}
N -5030 -490 -5040 -490 {}
N -5040 -340 -5030 -340 {}
N -5030 -340 -5030 -310 {}
N -5030 -310 -5040 -310 {}
N -5040 -490 -5040 -860 {}
N -5040 -430 -5040 -370 {}
N -5080 -460 -5080 -340 {}
N -5040 -310 -5040 560 {}
N -7230 -400 -7110 -400 {}
N -7070 -400 -6890 -400 {}
N -6850 -400 -6510 -400 {}
N -6730 -400 -6730 -230 {}
N -6470 -400 -6290 -400 {}
N -6250 -400 -6070 -400 {}
N -6030 -400 -5830 -400 {}
N -5910 -400 -5910 -230 {}
N -5500 -400 -5540 -400 {}
N -5460 -400 -5080 -400 {}
N -5040 -400 -4840 -400 {}
N -4920 -400 -4920 -230 {}
N -900 0 -890 0 {}
N -890 0 -890 50 {}
N -900 -30 -900 -200 {}
N -900 30 -900 120 {}
N -940 0 -940 -80 {}
N -720 0 -710 0 {}
N -710 0 -710 50 {}
N -720 -30 -720 -200 {}
N -720 30 -720 120 {}
N -760 0 -760 -80 {}
N -940 -80 810 -80 {}
N 810 -80 810 -260 {}
N 810 -260 840 -260 {}
N -1100 120 -440 120 {}
N -440 -120 -430 -120 {}
N -430 -120 -430 -70 {}
N -440 -90 -440 120 {}
N -480 -120 -480 -80 {}
N -440 -150 -440 -220 {}
N -180 -670 -180 -860 {}
N -180 -640 -170 -640 {}
N -170 -640 -170 -610 {}
N -170 -610 -180 -610 {}
N -180 -610 -180 -490 {}
N -180 -430 -180 -220 {}
N -180 40 -170 40 {}
N -170 40 -170 70 {}
N -170 70 -180 70 {}
N -180 -220 -180 10 {}
N -180 70 -180 560 {}
N -220 40 -250 40 {}
N 80 40 90 40 {}
N 90 40 90 70 {}
N 90 70 80 70 {}
N 80 10 80 -220 {}
N 80 70 80 560 {}
N 40 40 10 40 {}
N -440 -220 580 -220 {}
N 320 -500 330 -500 {}
N 330 -500 330 -530 {}
N 330 -530 320 -530 {}
N 320 -300 330 -300 {}
N 330 -300 330 -250 {}
N 580 -300 590 -300 {}
N 590 -300 590 -250 {}
N -180 -580 840 -580 {}
N 320 -530 320 -580 {}
N 320 -470 320 -330 {}
N 320 -270 320 -220 {}
N 580 -270 580 -220 {}
N 580 -330 580 -400 {}
N 320 -400 780 -400 {}
N 540 -300 510 -300 {}
N 280 -500 280 -300 {}
N 280 -400 240 -400 {}
N 840 -500 850 -500 {}
N 850 -500 850 -530 {}
N 850 -530 840 -530 {}
N 840 -530 840 -580 {}
N 800 -500 780 -500 {}
N 780 -500 780 -400 {}
N 840 -160 850 -160 {}
N 850 -160 850 -110 {}
N 840 -470 840 -190 {}
N 800 -160 770 -160 {}
N 840 40 850 40 {}
N 850 40 850 70 {}
N 850 70 840 70 {}
N 840 -130 840 10 {}
N 840 70 840 560 {}
N 800 40 770 40 {}
N -220 -640 -250 -640 {}
N -4470 0 -4460 0 {}
N -4460 0 -4460 50 {}
N -4470 -30 -4470 -200 {}
N -4470 30 -4470 120 {}
N -4510 0 -4510 -80 {}
N -4290 0 -4280 0 {}
N -4280 0 -4280 50 {}
N -4290 -30 -4290 -200 {}
N -4290 30 -4290 120 {}
N -4330 0 -4330 -80 {}
N -4110 0 -4100 0 {}
N -4100 0 -4100 50 {}
N -4110 -30 -4110 -200 {}
N -4110 30 -4110 120 {}
N -4150 0 -4150 -80 {}
N -3930 0 -3920 0 {}
N -3920 0 -3920 50 {}
N -3930 -30 -3930 -200 {}
N -3930 30 -3930 120 {}
N -3970 0 -3970 -80 {}
N -3750 0 -3740 0 {}
N -3740 0 -3740 50 {}
N -3750 -30 -3750 -200 {}
N -3750 30 -3750 120 {}
N -3790 0 -3790 -80 {}
N -3570 0 -3560 0 {}
N -3560 0 -3560 50 {}
N -3570 -30 -3570 -200 {}
N -3570 30 -3570 120 {}
N -3610 0 -3610 -80 {}
N -4510 -80 -2040 -80 {}
N -2040 -80 -2040 -260 {}
N -2040 -260 -2010 -260 {}
N -4670 120 -3290 120 {}
N -3290 -120 -3280 -120 {}
N -3280 -120 -3280 -70 {}
N -3290 -90 -3290 120 {}
N -3330 -120 -3330 -80 {}
N -3290 -150 -3290 -220 {}
N -3030 -670 -3030 -860 {}
N -3030 -640 -3020 -640 {}
N -3020 -640 -3020 -610 {}
N -3020 -610 -3030 -610 {}
N -3030 -610 -3030 -490 {}
N -3030 -430 -3030 -220 {}
N -3030 40 -3020 40 {}
N -3020 40 -3020 70 {}
N -3020 70 -3030 70 {}
N -3030 -220 -3030 10 {}
N -3030 70 -3030 560 {}
N -3070 40 -3100 40 {}
N -2770 40 -2760 40 {}
N -2760 40 -2760 70 {}
N -2760 70 -2770 70 {}
N -2770 10 -2770 -220 {}
N -2770 70 -2770 560 {}
N -2810 40 -2840 40 {}
N -3290 -220 -2270 -220 {}
N -2530 -500 -2520 -500 {}
N -2520 -500 -2520 -530 {}
N -2520 -530 -2530 -530 {}
N -2530 -300 -2520 -300 {}
N -2520 -300 -2520 -250 {}
N -2270 -300 -2260 -300 {}
N -2260 -300 -2260 -250 {}
N -3030 -580 -2010 -580 {}
N -2530 -530 -2530 -580 {}
N -2530 -470 -2530 -330 {}
N -2530 -270 -2530 -220 {}
N -2270 -270 -2270 -220 {}
N -2270 -330 -2270 -400 {}
N -2530 -400 -2070 -400 {}
N -2310 -300 -2340 -300 {}
N -2570 -500 -2570 -300 {}
N -2570 -400 -2610 -400 {}
N -2010 -500 -2000 -500 {}
N -2000 -500 -2000 -530 {}
N -2000 -530 -2010 -530 {}
N -2010 -530 -2010 -580 {}
N -2050 -500 -2070 -500 {}
N -2070 -500 -2070 -400 {}
N -2010 -160 -2000 -160 {}
N -2000 -160 -2000 -110 {}
N -2010 -470 -2010 -190 {}
N -2050 -160 -2080 -160 {}
N -2010 60 -2000 60 {}
N -2000 60 -2000 110 {}
N -2010 260 -2000 260 {}
N -2000 260 -2000 290 {}
N -2000 290 -2010 290 {}
N -2010 -130 -2010 30 {}
N -2010 90 -2010 230 {}
N -2050 60 -2080 60 {}
N -1650 -160 -1640 -160 {}
N -1640 -160 -1640 -190 {}
N -1640 -190 -1650 -190 {}
N -1350 -160 -1340 -160 {}
N -1340 -160 -1340 -190 {}
N -1340 -190 -1350 -190 {}
N -1650 -190 -1650 -860 {}
N -1650 -130 -1650 -40 {}
N -1350 -190 -1350 -860 {}
N -1350 -130 -1350 -40 {}
N -1690 -160 -1720 -160 {}
N -1390 -160 -1420 -160 {}
N -2010 -40 -1350 -40 {}
N -2010 290 -2010 560 {}
N -2050 260 -2080 260 {}
N -3070 -640 -3100 -640 {}
N 4470 0 4460 0 {}
N 4460 0 4460 50 {}
N 4470 -30 4470 -200 {}
N 4470 30 4470 120 {}
N 4510 0 4510 -80 {}
N 4290 0 4280 0 {}
N 4280 0 4280 50 {}
N 4290 -30 4290 -200 {}
N 4290 30 4290 120 {}
N 4330 0 4330 -80 {}
N 4110 0 4100 0 {}
N 4100 0 4100 50 {}
N 4110 -30 4110 -200 {}
N 4110 30 4110 120 {}
N 4150 0 4150 -80 {}
N 3930 0 3920 0 {}
N 3920 0 3920 50 {}
N 3930 -30 3930 -200 {}
N 3930 30 3930 120 {}
N 3970 0 3970 -80 {}
N 3750 0 3740 0 {}
N 3740 0 3740 50 {}
N 3750 -30 3750 -200 {}
N 3750 30 3750 120 {}
N 3790 0 3790 -80 {}
N 3570 0 3560 0 {}
N 3560 0 3560 50 {}
N 3570 -30 3570 -200 {}
N 3570 30 3570 120 {}
N 3610 0 3610 -80 {}
N 4510 -80 2040 -80 {}
N 2040 -80 2040 -260 {}
N 2040 -260 2010 -260 {}
N 4670 120 3290 120 {}
N 3290 -120 3280 -120 {}
N 3280 -120 3280 -70 {}
N 3290 -90 3290 120 {}
N 3330 -120 3330 -80 {}
N 3290 -150 3290 -220 {}
N 3030 -670 3030 -860 {}
N 3030 -640 3020 -640 {}
N 3020 -640 3020 -610 {}
N 3020 -610 3030 -610 {}
N 3030 -610 3030 -490 {}
N 3030 -430 3030 -220 {}
N 3030 40 3020 40 {}
N 3020 40 3020 70 {}
N 3020 70 3030 70 {}
N 3030 -220 3030 10 {}
N 3030 70 3030 560 {}
N 3070 40 3100 40 {}
N 2770 40 2760 40 {}
N 2760 40 2760 70 {}
N 2760 70 2770 70 {}
N 2770 10 2770 -220 {}
N 2770 70 2770 560 {}
N 2810 40 2840 40 {}
N 3290 -220 2270 -220 {}
N 2530 -500 2520 -500 {}
N 2520 -500 2520 -530 {}
N 2520 -530 2530 -530 {}
N 2530 -300 2520 -300 {}
N 2520 -300 2520 -250 {}
N 2270 -300 2260 -300 {}
N 2260 -300 2260 -250 {}
N 3030 -580 2010 -580 {}
N 2530 -530 2530 -580 {}
N 2530 -470 2530 -330 {}
N 2530 -270 2530 -220 {}
N 2270 -270 2270 -220 {}
N 2270 -330 2270 -400 {}
N 2530 -400 2070 -400 {}
N 2310 -300 2340 -300 {}
N 2570 -500 2570 -300 {}
N 2570 -400 2610 -400 {}
N 2010 -500 2000 -500 {}
N 2000 -500 2000 -530 {}
N 2000 -530 2010 -530 {}
N 2010 -530 2010 -580 {}
N 2050 -500 2070 -500 {}
N 2070 -500 2070 -400 {}
N 2010 -160 2000 -160 {}
N 2000 -160 2000 -110 {}
N 2010 -470 2010 -190 {}
N 2050 -160 2080 -160 {}
N 2010 60 2000 60 {}
N 2000 60 2000 110 {}
N 2010 260 2000 260 {}
N 2000 260 2000 290 {}
N 2000 290 2010 290 {}
N 2010 -130 2010 30 {}
N 2010 90 2010 230 {}
N 2050 60 2080 60 {}
N 1650 -160 1640 -160 {}
N 1640 -160 1640 -190 {}
N 1640 -190 1650 -190 {}
N 1350 -160 1340 -160 {}
N 1340 -160 1340 -190 {}
N 1340 -190 1350 -190 {}
N 1650 -190 1650 -860 {}
N 1650 -130 1650 -40 {}
N 1350 -190 1350 -860 {}
N 1350 -130 1350 -40 {}
N 1690 -160 1720 -160 {}
N 1390 -160 1420 -160 {}
N 2010 -40 1350 -40 {}
N 2010 290 2010 560 {}
N 2050 260 2080 260 {}
N 3070 -640 3100 -640 {}
C {lab_wire.sym} -7010 -400 0 0 {name=l1 lab=sample_bar}
C {lab_wire.sym} -6790 -400 0 0 {name=l2 lab=delay_true}
C {lab_pin.sym} -6730 -170 0 1 {name=l3 lab=vss}
C {lab_wire.sym} -6410 -400 0 0 {name=l4 lab=hold}
C {lab_wire.sym} -6190 -400 0 0 {name=l5 lab=track}
C {lab_pin.sym} -5830 -400 0 1 {name=l6 lab=late_hold}
C {lab_pin.sym} -5910 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -5540 -400 0 0 {name=l8 lab=sample_bar}
C {lab_wire.sym} -5400 -400 0 0 {name=l9 lab=top_track}
C {lab_pin.sym} -4840 -400 0 1 {name=l10 lab=top_late_hold}
C {lab_pin.sym} -4920 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -890 50 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -710 50 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -430 -70 0 1 {name=l14 lab=vss}
C {lab_wire.sym} -180 -580 0 0 {name=l15 lab=boost_top}
C {lab_pin.sym} -250 40 0 0 {name=l16 lab=sample_bar}
C {lab_pin.sym} 10 40 0 0 {name=l17 lab=top_late_hold}
C {lab_wire.sym} -120 -220 0 0 {name=l18 lab=base_top}
C {lab_pin.sym} 330 -250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 590 -250 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 420 -400 0 0 {name=l21 lab=pass_gate_top}
C {lab_pin.sym} 510 -300 0 0 {name=l22 lab=top_track}
C {lab_pin.sym} 240 -400 0 0 {name=l23 lab=gate_top}
C {lab_pin.sym} 850 -110 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 770 -160 0 0 {name=l25 lab=vdd}
C {lab_wire.sym} 840 -60 0 0 {name=l26 lab=pulldown_top}
C {lab_pin.sym} 770 40 0 0 {name=l27 lab=sample_bar}
C {lab_wire.sym} 840 -300 0 0 {name=l28 lab=gate_top}
C {lab_pin.sym} -250 -640 0 0 {name=l29 lab=gate_top}
C {lab_pin.sym} -4460 50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -4280 50 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -4100 50 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -3920 50 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -3740 50 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -3560 50 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -3280 -70 0 1 {name=l37 lab=vss}
C {lab_wire.sym} -3030 -580 0 0 {name=l38 lab=boost_p}
C {lab_pin.sym} -3100 40 0 0 {name=l39 lab=hold}
C {lab_pin.sym} -2840 40 0 0 {name=l40 lab=late_hold}
C {lab_wire.sym} -2970 -220 0 0 {name=l41 lab=base_p}
C {lab_pin.sym} -2520 -250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -2260 -250 0 1 {name=l43 lab=vss}
C {lab_wire.sym} -2430 -400 0 0 {name=l44 lab=pass_gate_p}
C {lab_pin.sym} -2340 -300 0 0 {name=l45 lab=track}
C {lab_pin.sym} -2610 -400 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} -2000 -110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -2080 -160 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -2000 110 0 1 {name=l49 lab=vss}
C {lab_wire.sym} -2010 160 0 0 {name=l50 lab=stack_p}
C {lab_pin.sym} -2080 60 0 0 {name=l51 lab=late_hold}
C {lab_pin.sym} -1720 -160 0 0 {name=l52 lab=hold}
C {lab_pin.sym} -1420 -160 0 0 {name=l53 lab=late_hold}
C {lab_wire.sym} -2010 -60 0 0 {name=l54 lab=pulldown_p}
C {lab_pin.sym} -2080 260 0 0 {name=l55 lab=hold}
C {lab_wire.sym} -2010 -300 0 0 {name=l56 lab=gate_p}
C {lab_pin.sym} -3100 -640 0 0 {name=l57 lab=gate_p}
C {lab_pin.sym} 4460 50 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 4280 50 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 4100 50 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 3920 50 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 3740 50 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3560 50 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 3280 -70 0 0 {name=l65 lab=vss}
C {lab_wire.sym} 3030 -580 0 0 {name=l66 lab=boost_n}
C {lab_pin.sym} 3100 40 0 1 {name=l67 lab=hold}
C {lab_pin.sym} 2840 40 0 1 {name=l68 lab=late_hold}
C {lab_wire.sym} 2970 -220 0 0 {name=l69 lab=base_n}
C {lab_pin.sym} 2520 -250 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2260 -250 0 0 {name=l71 lab=vss}
C {lab_wire.sym} 2430 -400 0 0 {name=l72 lab=pass_gate_n}
C {lab_pin.sym} 2340 -300 0 1 {name=l73 lab=track}
C {lab_pin.sym} 2610 -400 0 1 {name=l74 lab=gate_n}
C {lab_pin.sym} 2000 -110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2080 -160 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2000 110 0 0 {name=l77 lab=vss}
C {lab_wire.sym} 2010 160 0 0 {name=l78 lab=stack_n}
C {lab_pin.sym} 2080 60 0 1 {name=l79 lab=late_hold}
C {lab_pin.sym} 1720 -160 0 1 {name=l80 lab=hold}
C {lab_pin.sym} 1420 -160 0 1 {name=l81 lab=late_hold}
C {lab_wire.sym} 2010 -60 0 0 {name=l82 lab=pulldown_n}
C {lab_pin.sym} 2080 260 0 1 {name=l83 lab=hold}
C {lab_wire.sym} 2010 -300 0 0 {name=l84 lab=gate_n}
C {lab_pin.sym} 3100 -640 0 1 {name=l85 lab=gate_n}
