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
B 5 -142.5 -112.5 -137.5 -107.5 {name=dacp1 dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=dacp2 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=dacp3 dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=dacp4 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=dacp5 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=dacn1 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=dacn2 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=dacn3 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=dacn4 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=dacn5 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=term dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=en dir=in}
B 5 -22.5 -172.5 -17.5 -167.5 {name=vrefp dir=inout}
B 5 17.5 -172.5 22.5 -167.5 {name=vrefn dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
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
L 4 -140 -110 -120 -110 {}
T {dacp1} -115 -116 0 0 0.2 0.2 {}
L 4 -140 -90 -120 -90 {}
T {dacp2} -115 -96 0 0 0.2 0.2 {}
L 4 -140 -70 -120 -70 {}
T {dacp3} -115 -76 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
T {dacp4} -115 -56 0 0 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
T {dacp5} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {dacn1} -115 -16 0 0 0.2 0.2 {}
L 4 -140 10 -120 10 {}
T {dacn2} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
T {dacn3} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
T {dacn4} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
T {dacn5} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
T {term} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
T {en} -115 104 0 0 0.2 0.2 {}
L 4 -20 -170 -20 -150 {}
T {vrefp} -28 -146 0 0 0.2 0.2 {}
L 4 20 -170 20 -150 {}
T {vrefn} 12 -146 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
T {vss} -8 132 0 0 0.2 0.2 {}
T {@symname} -120 -200 0 0 0.25 0.25 {}
T {@name} -120 180 0 0 0.25 0.25 {}
