* Reference netlist of newdip_bias
* Written by xschem 3.4.7 (make netlist) from cells/newdip_bias.sch as it stood at commit 9db87f6,
* where the cell was a grid of devices joined by net labels. The schematic check compares
* the netlist of the redrawn cell with this one; change it only with the cell itself.
.subckt newdip_bias pd vbn vbp vdd vss
*.PININFO pd:I vbn:O vbp:O vdd:B vss:B
XM1 vbn vbn cut1 vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM2 vbp vbn source2 vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XR1 source2 cut2 vss rppd w=1u l=38u m=1 b=0
XM3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM4 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM5 cut1 pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM6 cut2 pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM7 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM9 pullup pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 start vss pullup vdd sg13_lv_pmos w=0.5u l=30u ng=1 m=1
XM11 start vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM12 start pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM13 vbp start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM14 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM15 pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
