v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN dir=inout}
T {VBN} -95 -45 0 0 0.12 0.12 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBC dir=out}
T {VBC} -95 -25 0 0 0.12 0.12 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=AVDD dir=inout}
T {AVDD} -95 -5 0 0 0.12 0.12 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -95 15 0 0 0.12 0.12 {}
T {@symname} -40 65 0 0 0.15 0.15 {}
T {@name} 60 -80 0 0 0.2 0.2 {}
