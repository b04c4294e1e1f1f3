v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=pd dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {outp} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {outn} 75 4 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vbp} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {pd} -75 24 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vdd} -8 -46 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} -8 32 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.25 0.25 {}
T {@name} -80 80 0 0 0.25 0.25 {}
