* Reference netlist of newdip_preamp
* Written by xschem 3.4.7 (make netlist) from cells/newdip_preamp.sch as it stood at commit 9db87f6,
* where the cell was a grid of devices joined by net labels, with the later bleed devices, loads,
* tail, local mirror and bleed gate diode. The schematic check compares the netlist of the
* redrawn cell with this one;
* change it only with the cell itself.
.subckt newdip_preamp inp inn outp outn vbp pd vdd vss
*.PININFO inp:I inn:I outp:O outn:O pd:I vdd:B vss:B vbp:I
XM1 outn inp tail vss sg13_lv_nmos w=100u l=0.25u ng=10 m=1
XM2 outp inn tail vss sg13_lv_nmos w=100u l=0.25u ng=10 m=1
XR1 vdd outn vss rppd w=1u l=8.7u m=1 b=0
XR2 vdd outp vss rppd w=1u l=8.7u m=1 b=0
XM3 tail mirror cut vss sg13_lv_nmos w=2u l=1u ng=1 m=39
XM4 cut pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XM5 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM7 outn bleed vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 m=1
XM8 outp bleed vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 m=1
XM9 mirror vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM10 mirror mirror cut vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XM11 mirror pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM12 bleed mirror cut vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM13 bleed bleed vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM14 bleed pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XC1 outp vss cparasitic C=5f
XC2 outn vss cparasitic C=5f
.ends
