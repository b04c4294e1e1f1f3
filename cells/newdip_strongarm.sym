v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {clk} -75 14 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {outp} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {outn} 75 4 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd} -8 -36 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {vss} -8 22 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} -80 70 0 0 0.25 0.25 {}
