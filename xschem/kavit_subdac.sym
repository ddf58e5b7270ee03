v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -220 -80 220 -80 {}
L 4 -220 80 220 80 {}
L 4 -220 -80 -220 80 {}
L 4 220 -80 220 80 {}
L 4 -180 -100 -180 -80 {}
L 4 -140 -100 -140 -80 {}
L 4 -100 -100 -100 -80 {}
L 4 -60 -100 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 -100 60 -80 {}
L 4 100 -100 100 -80 {}
L 4 140 -100 140 -80 {}
L 4 180 -100 180 -80 {}
L 4 -190 80 -190 100 {}
L 4 -170 80 -170 100 {}
L 4 -150 80 -150 100 {}
L 4 -130 80 -130 100 {}
L 4 -110 80 -110 100 {}
L 4 -90 80 -90 100 {}
L 4 -70 80 -70 100 {}
L 4 -50 80 -50 100 {}
L 4 -30 80 -30 100 {}
L 4 -10 80 -10 100 {}
L 4 10 80 10 100 {}
L 4 30 80 30 100 {}
L 4 50 80 50 100 {}
L 4 70 80 70 100 {}
L 4 90 80 90 100 {}
L 4 110 80 110 100 {}
L 4 130 80 130 100 {}
L 4 150 80 150 100 {}
L 4 170 80 170 100 {}
L 4 190 80 190 100 {}
L 4 220 -20 240 -20 {}
L 4 220 20 240 20 {}
L 4 -240 0 -220 0 {}
B 5 -182.5 -102.5 -177.5 -97.5 {name=CS8_0 dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=CS8_1 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CS8_2 dir=inout}
B 5 -62.5 -102.5 -57.5 -97.5 {name=CS8_3 dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=CS8_4 dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=CS8_5 dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=CS8_6 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=CS4 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=CS2 dir=inout}
B 5 177.5 -102.5 182.5 -97.5 {name=CS1 dir=inout}
B 5 -192.5 97.5 -187.5 102.5 {name=GP8_0 dir=in}
B 5 -172.5 97.5 -167.5 102.5 {name=GN8_0 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=GP8_1 dir=in}
B 5 -132.5 97.5 -127.5 102.5 {name=GN8_1 dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=GP8_2 dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=GN8_2 dir=in}
B 5 -72.5 97.5 -67.5 102.5 {name=GP8_3 dir=in}
B 5 -52.5 97.5 -47.5 102.5 {name=GN8_3 dir=in}
B 5 -32.5 97.5 -27.5 102.5 {name=GP8_4 dir=in}
B 5 -12.5 97.5 -7.5 102.5 {name=GN8_4 dir=in}
B 5 7.5 97.5 12.5 102.5 {name=GP8_5 dir=in}
B 5 27.5 97.5 32.5 102.5 {name=GN8_5 dir=in}
B 5 47.5 97.5 52.5 102.5 {name=GP8_6 dir=in}
B 5 67.5 97.5 72.5 102.5 {name=GN8_6 dir=in}
B 5 87.5 97.5 92.5 102.5 {name=GP4 dir=in}
B 5 107.5 97.5 112.5 102.5 {name=GN4 dir=in}
B 5 127.5 97.5 132.5 102.5 {name=GP2 dir=in}
B 5 147.5 97.5 152.5 102.5 {name=GN2 dir=in}
B 5 167.5 97.5 172.5 102.5 {name=GP1 dir=in}
B 5 187.5 97.5 192.5 102.5 {name=GN1 dir=in}
B 5 237.5 -22.5 242.5 -17.5 {name=P dir=inout}
B 5 237.5 17.5 242.5 22.5 {name=N dir=inout}
B 5 -242.5 -2.5 -237.5 2.5 {name=VSS dir=inout}
T {CS8_0} -176 -75 1 0 0.12 0.12 {}
T {CS8_1} -136 -75 1 0 0.12 0.12 {}
T {CS8_2} -96 -75 1 0 0.12 0.12 {}
T {CS8_3} -56 -75 1 0 0.12 0.12 {}
T {CS8_4} -16 -75 1 0 0.12 0.12 {}
T {CS8_5} 24 -75 1 0 0.12 0.12 {}
T {CS8_6} 64 -75 1 0 0.12 0.12 {}
T {CS4} 104 -75 1 0 0.12 0.12 {}
T {CS2} 144 -75 1 0 0.12 0.12 {}
T {CS1} 184 -75 1 0 0.12 0.12 {}
T {GP8_0} -186 75 3 0 0.12 0.12 {}
T {GN8_0} -166 75 3 0 0.12 0.12 {}
T {GP8_1} -146 75 3 0 0.12 0.12 {}
T {GN8_1} -126 75 3 0 0.12 0.12 {}
T {GP8_2} -106 75 3 0 0.12 0.12 {}
T {GN8_2} -86 75 3 0 0.12 0.12 {}
T {GP8_3} -66 75 3 0 0.12 0.12 {}
T {GN8_3} -46 75 3 0 0.12 0.12 {}
T {GP8_4} -26 75 3 0 0.12 0.12 {}
T {GN8_4} -6 75 3 0 0.12 0.12 {}
T {GP8_5} 14 75 3 0 0.12 0.12 {}
T {GN8_5} 34 75 3 0 0.12 0.12 {}
T {GP8_6} 54 75 3 0 0.12 0.12 {}
T {GN8_6} 74 75 3 0 0.12 0.12 {}
T {GP4} 94 75 3 0 0.12 0.12 {}
T {GN4} 114 75 3 0 0.12 0.12 {}
T {GP2} 134 75 3 0 0.12 0.12 {}
T {GN2} 154 75 3 0 0.12 0.12 {}
T {GP1} 174 75 3 0 0.12 0.12 {}
T {GN1} 194 75 3 0 0.12 0.12 {}
T {P} 205 -26 0 0 0.15 0.15 {}
T {N} 205 14 0 0 0.15 0.15 {}
T {VSS} -215 -6 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 225 -75 0 0 0.2 0.2 {}
