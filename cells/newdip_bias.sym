v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vbp} 75 4 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vdd} -8 -26 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {vss} -8 12 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 60 0 0 0.25 0.25 {}
