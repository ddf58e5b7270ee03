v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=OUTP dir=inout}
T {OUTP} -95 -55 0 0 0.12 0.12 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=OUTN dir=inout}
T {OUTN} -95 -35 0 0 0.12 0.12 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=DUMPP dir=inout}
T {DUMPP} -95 -15 0 0 0.12 0.12 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=DUMPN dir=inout}
T {DUMPN} -95 5 0 0 0.12 0.12 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=AVDD dir=inout}
T {AVDD} -95 25 0 0 0.12 0.12 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VSS dir=inout}
T {VSS} -95 45 0 0 0.12 0.12 {}
T {@symname} -40 85 0 0 0.15 0.15 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
