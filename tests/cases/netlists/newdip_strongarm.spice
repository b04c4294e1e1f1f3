* Reference netlist of newdip_strongarm
* Written by xschem 3.4.7 (make netlist) from cells/newdip_strongarm.sch as it stood at commit 9db87f6,
* where the cell was a grid of devices joined by net labels. The schematic check compares
* the netlist of the redrawn cell with this one; change it only with the cell itself.
.subckt newdip_strongarm inp inn clk outp outn vdd vss
*.PININFO inp:I inn:I clk:I outp:O outn:O vdd:B vss:B
XM1 drainp inp tail vss sg13_lv_nmos w=6u l=0.25u ng=2 m=1
XM2 drainn inn tail vss sg13_lv_nmos w=6u l=0.25u ng=2 m=1
XM3 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM4 latchp latchn drainp vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XM5 latchn latchp drainn vss sg13_lv_nmos w=3u l=0.2u ng=1 m=1
XM6 latchp latchn vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XM7 latchn latchp vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 m=1
XM8 latchp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 latchn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 drainp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 drainn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 setp latchp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 setp latchp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM14 setn latchn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM15 setn latchn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM16 stackp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM17 outp setn stackp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM18 outp setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 stackn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM21 outn setp stackn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM22 outn setp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM23 outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 latchp vss cparasitic C=2f
XC2 latchn vss cparasitic C=2f
XC3 outp vss cparasitic C=3f
XC4 outn vss cparasitic C=3f
.ends
