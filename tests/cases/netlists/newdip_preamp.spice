* Reference netlist of newdip_preamp
* Written by xschem 3.4.7 (make netlist) from cells/newdip_preamp.sch when the input pair got
* its cascodes M15 and M16 with their gate bias M17 to M20 and C3, and each half of the pair
* became two units (M1A, M1B and M2A, M2B) for a common centroid. The schematic check compares
* the netlist of the cell with this one; change it only with the cell itself.
.subckt newdip_preamp inp inn outp outn vbp pd vdd vss
*.PININFO vdd:B vss:B outn:O outp:O inp:I inn:I pd:I vbp:I
XR1 vdd outn vss rppd w=1u l=11u m=1 b=0
XR2 vdd outp vss rppd w=1u l=11u m=1 b=0
XM7 outn bleed vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM8 outp bleed vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XC2 outn vss cparasitic C=5f
XC1 outp vss cparasitic C=5f
XM15 outn casc drainn vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM16 outp casc drainp vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM1A drainn inp tail vss sg13_lv_nmos w=36u l=0.35u ng=4 m=1
XM1B drainn inp tail vss sg13_lv_nmos w=36u l=0.35u ng=4 m=1
XM2B drainp inn tail vss sg13_lv_nmos w=36u l=0.35u ng=4 m=1
XM2A drainp inn tail vss sg13_lv_nmos w=36u l=0.35u ng=4 m=1
XM3 tail mirror cut vss sg13_lv_nmos w=2u l=1u ng=1 m=39
XM4 cut pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XM5 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 mirror vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XM10 mirror mirror cut vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XM11 mirror pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 bleed bleed vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM12 bleed mirror cut vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM14 bleed pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM17 casc bleed vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XM18 casc casc cascmid vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM19 cascmid cascmid cut vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM20 casc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC3 casc vss cap_cmim w=11.5u l=11.5u m=1
.ends
