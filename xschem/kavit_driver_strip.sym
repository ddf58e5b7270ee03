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
L 4 -180 80 -180 100 {}
L 4 -140 80 -140 100 {}
L 4 -100 80 -100 100 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 60 80 60 100 {}
L 4 100 80 100 100 {}
L 4 140 80 140 100 {}
L 4 180 80 180 100 {}
L 4 -190 -100 -190 -80 {}
L 4 -170 -100 -170 -80 {}
L 4 -150 -100 -150 -80 {}
L 4 -130 -100 -130 -80 {}
L 4 -110 -100 -110 -80 {}
L 4 -90 -100 -90 -80 {}
L 4 -70 -100 -70 -80 {}
L 4 -50 -100 -50 -80 {}
L 4 -30 -100 -30 -80 {}
L 4 -10 -100 -10 -80 {}
L 4 10 -100 10 -80 {}
L 4 30 -100 30 -80 {}
L 4 50 -100 50 -80 {}
L 4 70 -100 70 -80 {}
L 4 90 -100 90 -80 {}
L 4 110 -100 110 -80 {}
L 4 130 -100 130 -80 {}
L 4 150 -100 150 -80 {}
L 4 170 -100 170 -80 {}
L 4 190 -100 190 -80 {}
L 4 -240 -20 -220 -20 {}
L 4 -240 20 -220 20 {}
B 5 -182.5 97.5 -177.5 102.5 {name=D8_0 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=D8_1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=D8_2 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=D8_3 dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=D8_4 dir=in}
B 5 17.5 97.5 22.5 102.5 {name=D8_5 dir=in}
B 5 57.5 97.5 62.5 102.5 {name=D8_6 dir=in}
B 5 97.5 97.5 102.5 102.5 {name=D4 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=D2 dir=in}
B 5 177.5 97.5 182.5 102.5 {name=D1 dir=in}
B 5 -192.5 -102.5 -187.5 -97.5 {name=GP8_0 dir=out}
B 5 -172.5 -102.5 -167.5 -97.5 {name=GN8_0 dir=out}
B 5 -152.5 -102.5 -147.5 -97.5 {name=GP8_1 dir=out}
B 5 -132.5 -102.5 -127.5 -97.5 {name=GN8_1 dir=out}
B 5 -112.5 -102.5 -107.5 -97.5 {name=GP8_2 dir=out}
B 5 -92.5 -102.5 -87.5 -97.5 {name=GN8_2 dir=out}
B 5 -72.5 -102.5 -67.5 -97.5 {name=GP8_3 dir=out}
B 5 -52.5 -102.5 -47.5 -97.5 {name=GN8_3 dir=out}
B 5 -32.5 -102.5 -27.5 -97.5 {name=GP8_4 dir=out}
B 5 -12.5 -102.5 -7.5 -97.5 {name=GN8_4 dir=out}
B 5 7.5 -102.5 12.5 -97.5 {name=GP8_5 dir=out}
B 5 27.5 -102.5 32.5 -97.5 {name=GN8_5 dir=out}
B 5 47.5 -102.5 52.5 -97.5 {name=GP8_6 dir=out}
B 5 67.5 -102.5 72.5 -97.5 {name=GN8_6 dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=GP4 dir=out}
B 5 107.5 -102.5 112.5 -97.5 {name=GN4 dir=out}
B 5 127.5 -102.5 132.5 -97.5 {name=GP2 dir=out}
B 5 147.5 -102.5 152.5 -97.5 {name=GN2 dir=out}
B 5 167.5 -102.5 172.5 -97.5 {name=GP1 dir=out}
B 5 187.5 -102.5 192.5 -97.5 {name=GN1 dir=out}
B 5 -242.5 -22.5 -237.5 -17.5 {name=DVDD dir=inout}
B 5 -242.5 17.5 -237.5 22.5 {name=VSS dir=inout}
T {D8_0} -176 75 3 0 0.12 0.12 {}
T {D8_1} -136 75 3 0 0.12 0.12 {}
T {D8_2} -96 75 3 0 0.12 0.12 {}
T {D8_3} -56 75 3 0 0.12 0.12 {}
T {D8_4} -16 75 3 0 0.12 0.12 {}
T {D8_5} 24 75 3 0 0.12 0.12 {}
T {D8_6} 64 75 3 0 0.12 0.12 {}
T {D4} 104 75 3 0 0.12 0.12 {}
T {D2} 144 75 3 0 0.12 0.12 {}
T {D1} 184 75 3 0 0.12 0.12 {}
T {GP8_0} -194 -75 1 0 0.12 0.12 {}
T {GN8_0} -174 -75 1 0 0.12 0.12 {}
T {GP8_1} -154 -75 1 0 0.12 0.12 {}
T {GN8_1} -134 -75 1 0 0.12 0.12 {}
T {GP8_2} -114 -75 1 0 0.12 0.12 {}
T {GN8_2} -94 -75 1 0 0.12 0.12 {}
T {GP8_3} -74 -75 1 0 0.12 0.12 {}
T {GN8_3} -54 -75 1 0 0.12 0.12 {}
T {GP8_4} -34 -75 1 0 0.12 0.12 {}
T {GN8_4} -14 -75 1 0 0.12 0.12 {}
T {GP8_5} 6 -75 1 0 0.12 0.12 {}
T {GN8_5} 26 -75 1 0 0.12 0.12 {}
T {GP8_6} 46 -75 1 0 0.12 0.12 {}
T {GN8_6} 66 -75 1 0 0.12 0.12 {}
T {GP4} 86 -75 1 0 0.12 0.12 {}
T {GN4} 106 -75 1 0 0.12 0.12 {}
T {GP2} 126 -75 1 0 0.12 0.12 {}
T {GN2} 146 -75 1 0 0.12 0.12 {}
T {GP1} 166 -75 1 0 0.12 0.12 {}
T {GN1} 186 -75 1 0 0.12 0.12 {}
T {DVDD} -215 -26 0 0 0.15 0.15 {}
T {VSS} -215 14 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 225 -75 0 0 0.2 0.2 {}
