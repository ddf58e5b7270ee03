v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 -40 -160 -40 -140 {}
L 4 40 -160 40 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 100 -120 100 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=AVDD dir=inout}
B 5 37.5 -162.5 42.5 -157.5 {name=DVDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IREF dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CK dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=DA_T[6:0] dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=DA_B[2:0] dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=DB_T[6:0] dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=DB_B[2:0] dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
T {AVDD} -36 -135 1 0 0.15 0.15 {}
T {DVDD} 44 -135 1 0 0.15 0.15 {}
T {VSS} 5 115 0 0 0.15 0.15 {}
T {IREF} -115 -106 0 0 0.15 0.15 {}
T {CK} -115 -66 0 0 0.15 0.15 {}
T {DA_T[6:0]} -115 -26 0 0 0.15 0.15 {}
T {DA_B[2:0]} -115 14 0 0 0.15 0.15 {}
T {DB_T[6:0]} -115 54 0 0 0.15 0.15 {}
T {DB_B[2:0]} -115 94 0 0 0.15 0.15 {}
T {OUTP} 80 -26 0 0 0.15 0.15 {}
T {OUTN} 80 14 0 0 0.15 0.15 {}
T {@symname} -50 -130 0 0 0.15 0.15 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
