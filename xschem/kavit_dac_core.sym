v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -220 -100 220 -100 {}
L 4 -220 100 220 100 {}
L 4 -220 -100 -220 100 {}
L 4 220 -100 220 100 {}
L 4 -190 100 -190 120 {}
L 4 -170 100 -170 120 {}
L 4 -150 100 -150 120 {}
L 4 -130 100 -130 120 {}
L 4 -110 100 -110 120 {}
L 4 -90 100 -90 120 {}
L 4 -70 100 -70 120 {}
L 4 -50 100 -50 120 {}
L 4 -30 100 -30 120 {}
L 4 -10 100 -10 120 {}
L 4 10 100 10 120 {}
L 4 30 100 30 120 {}
L 4 50 100 50 120 {}
L 4 70 100 70 120 {}
L 4 90 100 90 120 {}
L 4 110 100 110 120 {}
L 4 130 100 130 120 {}
L 4 150 100 150 120 {}
L 4 170 100 170 120 {}
L 4 190 100 190 120 {}
L 4 -190 -120 -190 -100 {}
L 4 -170 -120 -170 -100 {}
L 4 -150 -120 -150 -100 {}
L 4 -130 -120 -130 -100 {}
L 4 -110 -120 -110 -100 {}
L 4 -90 -120 -90 -100 {}
L 4 -70 -120 -70 -100 {}
L 4 -50 -120 -50 -100 {}
L 4 -30 -120 -30 -100 {}
L 4 -10 -120 -10 -100 {}
L 4 10 -120 10 -100 {}
L 4 30 -120 30 -100 {}
L 4 50 -120 50 -100 {}
L 4 70 -120 70 -100 {}
L 4 90 -120 90 -100 {}
L 4 110 -120 110 -100 {}
L 4 130 -120 130 -100 {}
L 4 150 -120 150 -100 {}
L 4 170 -120 170 -100 {}
L 4 190 -120 190 -100 {}
L 4 220 -60 240 -60 {}
L 4 220 -20 240 -20 {}
L 4 220 20 240 20 {}
L 4 220 60 240 60 {}
L 4 -240 -40 -220 -40 {}
L 4 -240 0 -220 0 {}
L 4 -240 40 -220 40 {}
B 5 -192.5 117.5 -187.5 122.5 {name=A8_0_GP dir=in}
B 5 -172.5 117.5 -167.5 122.5 {name=A8_0_GN dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=A8_1_GP dir=in}
B 5 -132.5 117.5 -127.5 122.5 {name=A8_1_GN dir=in}
B 5 -112.5 117.5 -107.5 122.5 {name=A8_2_GP dir=in}
B 5 -92.5 117.5 -87.5 122.5 {name=A8_2_GN dir=in}
B 5 -72.5 117.5 -67.5 122.5 {name=A8_3_GP dir=in}
B 5 -52.5 117.5 -47.5 122.5 {name=A8_3_GN dir=in}
B 5 -32.5 117.5 -27.5 122.5 {name=A8_4_GP dir=in}
B 5 -12.5 117.5 -7.5 122.5 {name=A8_4_GN dir=in}
B 5 7.5 117.5 12.5 122.5 {name=A8_5_GP dir=in}
B 5 27.5 117.5 32.5 122.5 {name=A8_5_GN dir=in}
B 5 47.5 117.5 52.5 122.5 {name=A8_6_GP dir=in}
B 5 67.5 117.5 72.5 122.5 {name=A8_6_GN dir=in}
B 5 87.5 117.5 92.5 122.5 {name=A4_GP dir=in}
B 5 107.5 117.5 112.5 122.5 {name=A4_GN dir=in}
B 5 127.5 117.5 132.5 122.5 {name=A2_GP dir=in}
B 5 147.5 117.5 152.5 122.5 {name=A2_GN dir=in}
B 5 167.5 117.5 172.5 122.5 {name=A1_GP dir=in}
B 5 187.5 117.5 192.5 122.5 {name=A1_GN dir=in}
B 5 -192.5 -122.5 -187.5 -117.5 {name=B8_0_GP dir=in}
B 5 -172.5 -122.5 -167.5 -117.5 {name=B8_0_GN dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=B8_1_GP dir=in}
B 5 -132.5 -122.5 -127.5 -117.5 {name=B8_1_GN dir=in}
B 5 -112.5 -122.5 -107.5 -117.5 {name=B8_2_GP dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=B8_2_GN dir=in}
B 5 -72.5 -122.5 -67.5 -117.5 {name=B8_3_GP dir=in}
B 5 -52.5 -122.5 -47.5 -117.5 {name=B8_3_GN dir=in}
B 5 -32.5 -122.5 -27.5 -117.5 {name=B8_4_GP dir=in}
B 5 -12.5 -122.5 -7.5 -117.5 {name=B8_4_GN dir=in}
B 5 7.5 -122.5 12.5 -117.5 {name=B8_5_GP dir=in}
B 5 27.5 -122.5 32.5 -117.5 {name=B8_5_GN dir=in}
B 5 47.5 -122.5 52.5 -117.5 {name=B8_6_GP dir=in}
B 5 67.5 -122.5 72.5 -117.5 {name=B8_6_GN dir=in}
B 5 87.5 -122.5 92.5 -117.5 {name=B4_GP dir=in}
B 5 107.5 -122.5 112.5 -117.5 {name=B4_GN dir=in}
B 5 127.5 -122.5 132.5 -117.5 {name=B2_GP dir=in}
B 5 147.5 -122.5 152.5 -117.5 {name=B2_GN dir=in}
B 5 167.5 -122.5 172.5 -117.5 {name=B1_GP dir=in}
B 5 187.5 -122.5 192.5 -117.5 {name=B1_GN dir=in}
B 5 237.5 -62.5 242.5 -57.5 {name=A_P dir=inout}
B 5 237.5 -22.5 242.5 -17.5 {name=A_N dir=inout}
B 5 237.5 17.5 242.5 22.5 {name=B_P dir=inout}
B 5 237.5 57.5 242.5 62.5 {name=B_N dir=inout}
B 5 -242.5 -42.5 -237.5 -37.5 {name=IREF dir=in}
B 5 -242.5 -2.5 -237.5 2.5 {name=AVDD dir=inout}
B 5 -242.5 37.5 -237.5 42.5 {name=VSS dir=inout}
T {A8_0_GP} -186 95 3 0 0.1 0.1 {}
T {A8_0_GN} -166 95 3 0 0.1 0.1 {}
T {A8_1_GP} -146 95 3 0 0.1 0.1 {}
T {A8_1_GN} -126 95 3 0 0.1 0.1 {}
T {A8_2_GP} -106 95 3 0 0.1 0.1 {}
T {A8_2_GN} -86 95 3 0 0.1 0.1 {}
T {A8_3_GP} -66 95 3 0 0.1 0.1 {}
T {A8_3_GN} -46 95 3 0 0.1 0.1 {}
T {A8_4_GP} -26 95 3 0 0.1 0.1 {}
T {A8_4_GN} -6 95 3 0 0.1 0.1 {}
T {A8_5_GP} 14 95 3 0 0.1 0.1 {}
T {A8_5_GN} 34 95 3 0 0.1 0.1 {}
T {A8_6_GP} 54 95 3 0 0.1 0.1 {}
T {A8_6_GN} 74 95 3 0 0.1 0.1 {}
T {A4_GP} 94 95 3 0 0.1 0.1 {}
T {A4_GN} 114 95 3 0 0.1 0.1 {}
T {A2_GP} 134 95 3 0 0.1 0.1 {}
T {A2_GN} 154 95 3 0 0.1 0.1 {}
T {A1_GP} 174 95 3 0 0.1 0.1 {}
T {A1_GN} 194 95 3 0 0.1 0.1 {}
T {B8_0_GP} -194 -95 1 0 0.1 0.1 {}
T {B8_0_GN} -174 -95 1 0 0.1 0.1 {}
T {B8_1_GP} -154 -95 1 0 0.1 0.1 {}
T {B8_1_GN} -134 -95 1 0 0.1 0.1 {}
T {B8_2_GP} -114 -95 1 0 0.1 0.1 {}
T {B8_2_GN} -94 -95 1 0 0.1 0.1 {}
T {B8_3_GP} -74 -95 1 0 0.1 0.1 {}
T {B8_3_GN} -54 -95 1 0 0.1 0.1 {}
T {B8_4_GP} -34 -95 1 0 0.1 0.1 {}
T {B8_4_GN} -14 -95 1 0 0.1 0.1 {}
T {B8_5_GP} 6 -95 1 0 0.1 0.1 {}
T {B8_5_GN} 26 -95 1 0 0.1 0.1 {}
T {B8_6_GP} 46 -95 1 0 0.1 0.1 {}
T {B8_6_GN} 66 -95 1 0 0.1 0.1 {}
T {B4_GP} 86 -95 1 0 0.1 0.1 {}
T {B4_GN} 106 -95 1 0 0.1 0.1 {}
T {B2_GP} 126 -95 1 0 0.1 0.1 {}
T {B2_GN} 146 -95 1 0 0.1 0.1 {}
T {B1_GP} 166 -95 1 0 0.1 0.1 {}
T {B1_GN} 186 -95 1 0 0.1 0.1 {}
T {A_P} 185 -66 0 0 0.15 0.15 {}
T {A_N} 185 -26 0 0 0.15 0.15 {}
T {B_P} 185 14 0 0 0.15 0.15 {}
T {B_N} 185 54 0 0 0.15 0.15 {}
T {IREF} -215 -46 0 0 0.15 0.15 {}
T {AVDD} -215 -6 0 0 0.15 0.15 {}
T {VSS} -215 34 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 225 -95 0 0 0.2 0.2 {}
