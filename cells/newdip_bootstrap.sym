v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -150 120 -150 120 150 -120 150 -120 -150 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vinp dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=vinn dir=inout}
B 5 137.5 -132.5 142.5 -127.5 {name=botp1 dir=inout}
B 5 137.5 -112.5 142.5 -107.5 {name=botp2 dir=inout}
B 5 137.5 -92.5 142.5 -87.5 {name=botp3 dir=inout}
B 5 137.5 -72.5 142.5 -67.5 {name=botp4 dir=inout}
B 5 137.5 -52.5 142.5 -47.5 {name=botp5 dir=inout}
B 5 137.5 -32.5 142.5 -27.5 {name=botp6 dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=botn1 dir=inout}
B 5 137.5 7.5 142.5 12.5 {name=botn2 dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=botn3 dir=inout}
B 5 137.5 47.5 142.5 52.5 {name=botn4 dir=inout}
B 5 137.5 67.5 142.5 72.5 {name=botn5 dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=botn6 dir=inout}
B 5 137.5 107.5 142.5 112.5 {name=topp dir=inout}
B 5 137.5 127.5 142.5 132.5 {name=topn dir=inout}
B 5 -142.5 7.5 -137.5 12.5 {name=vcm dir=inout}
B 5 -142.5 27.5 -137.5 32.5 {name=sample dir=in}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 4 -140 -30 -120 -30 {}
T {vinp} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {vinn} -115 -16 0 0 0.2 0.2 {}
L 4 120 -130 140 -130 {}
T {botp1} 115 -136 0 1 0.2 0.2 {}
L 4 120 -110 140 -110 {}
T {botp2} 115 -116 0 1 0.2 0.2 {}
L 4 120 -90 140 -90 {}
T {botp3} 115 -96 0 1 0.2 0.2 {}
L 4 120 -70 140 -70 {}
T {botp4} 115 -76 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
T {botp5} 115 -56 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
T {botp6} 115 -36 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {botn1} 115 -16 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
T {botn2} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
T {botn3} 115 24 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
T {botn4} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
T {botn5} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
T {botn6} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
T {topp} 115 104 0 1 0.2 0.2 {}
L 4 120 130 140 130 {}
T {topn} 115 124 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {vcm} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
T {sample} -115 24 0 0 0.2 0.2 {}
L 4 0 -170 0 -150 {}
T {vdd} -8 -146 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
T {vss} -8 132 0 0 0.2 0.2 {}
T {@symname} -120 -200 0 0 0.25 0.25 {}
T {@name} -120 180 0 0 0.25 0.25 {}
