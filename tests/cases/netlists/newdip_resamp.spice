* Reference netlist of newdip_resamp
* Written by xschem 3.4.7 (make netlist) from cells/newdip_resamp.sch as it stood when each
* feedback capacitor Cf was redrawn as four unit instances a side (Cfp_1 to Cfp_4, Cfn_1 to Cfn_4),
* with the input pair M1 and M2 widened to 40u for its offset.
* The schematic check compares the netlist of the cell with this one; change it only with the cell itself.
.subckt newdip_resamp inp inn outp outn amp rst vcm vbn vbp pd vdd vss
*.PININFO inp:I inn:I outp:O outn:O amp:I rst:I vcm:I vbn:I vbp:I pd:I vdd:B vss:B
XM1 fold1 sump tail vss sg13_lv_nmos w=40u l=1u ng=2 m=1
XM2 fold2 sumn tail vss sg13_lv_nmos w=40u l=1u ng=2 m=1
XM3 tail vbn tailcut vss sg13_lv_nmos w=30u l=1u ng=15 m=1
XM4 tailcut pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM5 fold1 vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=11 m=1
XM6 fold2 vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=11 m=1
XM7 mid1 vcasp fold1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM8 mid2 vcasp fold2 vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM9 sink1 cmsense sinkcut vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XM10 sink2 cmsense sinkcut vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XM11 sinkcut pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XR1 mid1 cmsense vss rhigh w=0.5u l=338u m=1 b=0
XR2 mid2 cmsense vss rhigh w=0.5u l=338u m=1 b=0
XC1 mid1 cmsense cap_cmim w=3.6u l=3.6u m=1
XC2 mid2 cmsense cap_cmim w=3.6u l=3.6u m=1
XM12 mid1 vcm sink1 vss sg13_lv_nmos w=12u l=0.3u ng=3 m=1
XM13 mid2 vcm sink2 vss sg13_lv_nmos w=12u l=0.3u ng=3 m=1
XM14 vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM15 vcasp vbn biascut vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM16 biascut pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM17 casc_p mid2 outcut vss sg13_lv_nmos w=16u l=1u ng=8 m=1
XM18 casc_n mid1 outcut vss sg13_lv_nmos w=16u l=1u ng=8 m=1
XM19 outp vcm casc_p vss sg13_lv_nmos w=24u l=0.3u ng=6 m=1
XM20 outn vcm casc_n vss sg13_lv_nmos w=24u l=0.3u ng=6 m=1
XM21 outcut pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XM22 outp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM23 outp vctrl vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM24 outn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM25 outn vctrl vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM26 vctrl pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC3 outp zero_p cap_cmim w=10u l=10u m=1
XC4 outn zero_n cap_cmim w=10u l=10u m=1
XR3 zero_p mid2 vss rppd w=1u l=7u m=1 b=0
XR4 zero_n mid1 vss rppd w=1u l=7u m=1 b=0
XCfp_1 sump outp cap_cmim w=3.11u l=3.11u m=1
XCfp_2 sump outp cap_cmim w=3.11u l=3.11u m=1
XCfp_3 sump outp cap_cmim w=3.11u l=3.11u m=1
XCfp_4 sump outp cap_cmim w=3.11u l=3.11u m=1
XCfn_1 sumn outn cap_cmim w=3.11u l=3.11u m=1
XCfn_2 sumn outn cap_cmim w=3.11u l=3.11u m=1
XCfn_3 sumn outn cap_cmim w=3.11u l=3.11u m=1
XCfn_4 sumn outn cap_cmim w=3.11u l=3.11u m=1
XM27 inp amp sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM28 sump ampb inp vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM29 inn amp sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM30 sumn ampb inn vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM31 sump rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM32 vcm rstb sump vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM33 sumn rst vcm vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM34 vcm rstb sumn vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM35 outp rst vcm vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XM36 vcm rstb outp vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM37 outn rst vcm vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XM38 vcm rstb outn vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM39 mid1 rst mid2 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XC7 outp vctrl cap_cmim w=8.1u l=8.1u m=1
XC8 outn vctrl cap_cmim w=8.1u l=8.1u m=1
XM40 vctrl rst vbp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM41 vbp rstb vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM42 pdb pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM43 pdb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM44 ampb amp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM45 ampb amp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM46 rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM47 rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC9 sump vss cparasitic C=5f
XC10 sumn vss cparasitic C=5f
XC11 outp vss cparasitic C=10f
XC12 outn vss cparasitic C=10f
XC13 mid2 vss cparasitic C=3f
XC14 mid1 vss cparasitic C=3f
.ends
