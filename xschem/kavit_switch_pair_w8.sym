v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 0 60 0 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 40 40 60 40 {}
B 5 -2.5 77.5 2.5 82.5 {name=CS dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=DP dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=DN dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=GP dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=GN dir=in}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {CS} 5 45 0 0 0.2 0.2 {}
T {DP} -35 -55 0 0 0.2 0.2 {}
T {DN} 5 -55 0 0 0.2 0.2 {}
T {GP} -35 -5 0 0 0.2 0.2 {}
T {GN} 15 -5 0 0 0.2 0.2 {}
T {VSS} 10 25 0 0 0.2 0.2 {}
T {@symname} -35 -35 0 0 0.12 0.12 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
