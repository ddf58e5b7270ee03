v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -260 100 -260 {}
L 4 -100 260 100 260 {}
L 4 -100 -260 -100 260 {}
L 4 100 -260 100 260 {}
L 4 -120 -240 -100 -240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=A8_0 dir=inout}
T {A8_0} -95 -245 0 0 0.12 0.12 {}
L 4 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=A8_1 dir=inout}
T {A8_1} -95 -225 0 0 0.12 0.12 {}
L 4 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=A8_2 dir=inout}
T {A8_2} -95 -205 0 0 0.12 0.12 {}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=A8_3 dir=inout}
T {A8_3} -95 -185 0 0 0.12 0.12 {}
L 4 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=A8_4 dir=inout}
T {A8_4} -95 -165 0 0 0.12 0.12 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=A8_5 dir=inout}
T {A8_5} -95 -145 0 0 0.12 0.12 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=A8_6 dir=inout}
T {A8_6} -95 -125 0 0 0.12 0.12 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=A4 dir=inout}
T {A4} -95 -105 0 0 0.12 0.12 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=A2 dir=inout}
T {A2} -95 -85 0 0 0.12 0.12 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A1 dir=inout}
T {A1} -95 -65 0 0 0.12 0.12 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=B8_0 dir=inout}
T {B8_0} -95 -45 0 0 0.12 0.12 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=B8_1 dir=inout}
T {B8_1} -95 -25 0 0 0.12 0.12 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=B8_2 dir=inout}
T {B8_2} -95 -5 0 0 0.12 0.12 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=B8_3 dir=inout}
T {B8_3} -95 15 0 0 0.12 0.12 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=B8_4 dir=inout}
T {B8_4} -95 35 0 0 0.12 0.12 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B8_5 dir=inout}
T {B8_5} -95 55 0 0 0.12 0.12 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=B8_6 dir=inout}
T {B8_6} -95 75 0 0 0.12 0.12 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=B4 dir=inout}
T {B4} -95 95 0 0 0.12 0.12 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=B2 dir=inout}
T {B2} -95 115 0 0 0.12 0.12 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=B1 dir=inout}
T {B1} -95 135 0 0 0.12 0.12 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=REF dir=inout}
T {REF} -95 155 0 0 0.12 0.12 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VBN dir=in}
T {VBN} -95 175 0 0 0.12 0.12 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=VBC dir=in}
T {VBC} -95 195 0 0 0.12 0.12 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=VSS dir=inout}
T {VSS} -95 215 0 0 0.12 0.12 {}
T {@symname} -40 265 0 0 0.15 0.15 {}
T {@name} 60 -280 0 0 0.2 0.2 {}
