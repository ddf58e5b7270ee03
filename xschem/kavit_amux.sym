v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=A_P dir=inout}
T {A_P} -95 -95 0 0 0.12 0.12 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=A_N dir=inout}
T {A_N} -95 -55 0 0 0.12 0.12 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=B_P dir=inout}
T {B_P} -95 -15 0 0 0.12 0.12 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=B_N dir=inout}
T {B_N} -95 25 0 0 0.12 0.12 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=OUTP dir=inout}
T {OUTP} 95 -95 0 1 0.12 0.12 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=OUTN dir=inout}
T {OUTN} 95 -55 0 1 0.12 0.12 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=DUMPP dir=inout}
T {DUMPP} 95 -15 0 1 0.12 0.12 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=DUMPN dir=inout}
T {DUMPN} 95 25 0 1 0.12 0.12 {}
L 4 -40 130 -40 150 {}
B 5 -42.5 147.5 -37.5 152.5 {name=PHA dir=in}
T {PHA} -50 110 0 0 0.12 0.12 {}
L 4 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=PHB dir=in}
T {PHB} -10 110 0 0 0.12 0.12 {}
L 4 40 130 40 150 {}
B 5 37.5 147.5 42.5 152.5 {name=VSS dir=inout}
T {VSS} 30 110 0 0 0.12 0.12 {}
T {@symname} -40 -20 0 0 0.15 0.15 {}
T {@name} 60 -150 0 0 0.2 0.2 {}
