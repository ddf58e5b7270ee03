v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TOP dir=inout}
T {TOP} -95 -25 0 0 0.12 0.12 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout}
T {VSS} -95 -5 0 0 0.12 0.12 {}
T {@symname} -40 45 0 0 0.15 0.15 {}
T {@name} 60 -60 0 0 0.2 0.2 {}
