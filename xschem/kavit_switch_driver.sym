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
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=GP dir=out}
B 5 57.5 17.5 62.5 22.5 {name=GN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=DVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -35 -5 0 0 0.2 0.2 {}
T {GP} 10 -25 0 0 0.2 0.2 {}
T {GN} 10 15 0 0 0.2 0.2 {}
T {DVDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -35 -35 0 0 0.12 0.12 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
