v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each instance is one switch pair of the row, left to right as placed in the layout.} -60 -260 0 0 0.3 0.3 {}
T {Every DP joins P and every DN joins N.} -60 -230 0 0 0.3 0.3 {}
C {kavit_switch_pair_w8.sym} 0 0 0 0 {name=x8_0}
C {lab_pin.sym} 0 80 1 0 {name=l1 lab=CS8_0}
C {lab_pin.sym} -20 -80 3 0 {name=l2 lab=P}
C {lab_pin.sym} 20 -80 3 0 {name=l3 lab=N}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=GP8_0}
C {lab_pin.sym} 60 0 0 1 {name=l5 lab=GN8_0}
C {lab_pin.sym} 60 40 0 1 {name=l6 lab=VSS}
C {kavit_switch_pair_w8.sym} 200 0 0 0 {name=x8_1}
C {lab_pin.sym} 200 80 1 0 {name=l7 lab=CS8_1}
C {lab_pin.sym} 180 -80 3 0 {name=l8 lab=P}
C {lab_pin.sym} 220 -80 3 0 {name=l9 lab=N}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=GP8_1}
C {lab_pin.sym} 260 0 0 1 {name=l11 lab=GN8_1}
C {lab_pin.sym} 260 40 0 1 {name=l12 lab=VSS}
C {kavit_switch_pair_w8.sym} 400 0 0 0 {name=x8_2}
C {lab_pin.sym} 400 80 1 0 {name=l13 lab=CS8_2}
C {lab_pin.sym} 380 -80 3 0 {name=l14 lab=P}
C {lab_pin.sym} 420 -80 3 0 {name=l15 lab=N}
C {lab_pin.sym} 340 0 0 0 {name=l16 lab=GP8_2}
C {lab_pin.sym} 460 0 0 1 {name=l17 lab=GN8_2}
C {lab_pin.sym} 460 40 0 1 {name=l18 lab=VSS}
C {kavit_switch_pair_w8.sym} 600 0 0 0 {name=x8_3}
C {lab_pin.sym} 600 80 1 0 {name=l19 lab=CS8_3}
C {lab_pin.sym} 580 -80 3 0 {name=l20 lab=P}
C {lab_pin.sym} 620 -80 3 0 {name=l21 lab=N}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=GP8_3}
C {lab_pin.sym} 660 0 0 1 {name=l23 lab=GN8_3}
C {lab_pin.sym} 660 40 0 1 {name=l24 lab=VSS}
C {kavit_switch_pair_w8.sym} 800 0 0 0 {name=x8_4}
C {lab_pin.sym} 800 80 1 0 {name=l25 lab=CS8_4}
C {lab_pin.sym} 780 -80 3 0 {name=l26 lab=P}
C {lab_pin.sym} 820 -80 3 0 {name=l27 lab=N}
C {lab_pin.sym} 740 0 0 0 {name=l28 lab=GP8_4}
C {lab_pin.sym} 860 0 0 1 {name=l29 lab=GN8_4}
C {lab_pin.sym} 860 40 0 1 {name=l30 lab=VSS}
C {kavit_switch_pair_w8.sym} 0 260 0 0 {name=x8_5}
C {lab_pin.sym} 0 340 1 0 {name=l31 lab=CS8_5}
C {lab_pin.sym} -20 180 3 0 {name=l32 lab=P}
C {lab_pin.sym} 20 180 3 0 {name=l33 lab=N}
C {lab_pin.sym} -60 260 0 0 {name=l34 lab=GP8_5}
C {lab_pin.sym} 60 260 0 1 {name=l35 lab=GN8_5}
C {lab_pin.sym} 60 300 0 1 {name=l36 lab=VSS}
C {kavit_switch_pair_w8.sym} 200 260 0 0 {name=x8_6}
C {lab_pin.sym} 200 340 1 0 {name=l37 lab=CS8_6}
C {lab_pin.sym} 180 180 3 0 {name=l38 lab=P}
C {lab_pin.sym} 220 180 3 0 {name=l39 lab=N}
C {lab_pin.sym} 140 260 0 0 {name=l40 lab=GP8_6}
C {lab_pin.sym} 260 260 0 1 {name=l41 lab=GN8_6}
C {lab_pin.sym} 260 300 0 1 {name=l42 lab=VSS}
C {kavit_switch_pair_w4.sym} 400 260 0 0 {name=x4}
C {lab_pin.sym} 400 340 1 0 {name=l43 lab=CS4}
C {lab_pin.sym} 380 180 3 0 {name=l44 lab=P}
C {lab_pin.sym} 420 180 3 0 {name=l45 lab=N}
C {lab_pin.sym} 340 260 0 0 {name=l46 lab=GP4}
C {lab_pin.sym} 460 260 0 1 {name=l47 lab=GN4}
C {lab_pin.sym} 460 300 0 1 {name=l48 lab=VSS}
C {kavit_switch_pair_w2.sym} 600 260 0 0 {name=x2}
C {lab_pin.sym} 600 340 1 0 {name=l49 lab=CS2}
C {lab_pin.sym} 580 180 3 0 {name=l50 lab=P}
C {lab_pin.sym} 620 180 3 0 {name=l51 lab=N}
C {lab_pin.sym} 540 260 0 0 {name=l52 lab=GP2}
C {lab_pin.sym} 660 260 0 1 {name=l53 lab=GN2}
C {lab_pin.sym} 660 300 0 1 {name=l54 lab=VSS}
C {kavit_switch_pair_w1.sym} 800 260 0 0 {name=x1}
C {lab_pin.sym} 800 340 1 0 {name=l55 lab=CS1}
C {lab_pin.sym} 780 180 3 0 {name=l56 lab=P}
C {lab_pin.sym} 820 180 3 0 {name=l57 lab=N}
C {lab_pin.sym} 740 260 0 0 {name=l58 lab=GP1}
C {lab_pin.sym} 860 260 0 1 {name=l59 lab=GN1}
C {lab_pin.sym} 860 300 0 1 {name=l60 lab=VSS}
C {iopin.sym} 1100 -200 0 0 {name=p1 lab=CS8_0}
C {iopin.sym} 1100 -170 0 0 {name=p2 lab=CS8_1}
C {iopin.sym} 1100 -140 0 0 {name=p3 lab=CS8_2}
C {iopin.sym} 1100 -110 0 0 {name=p4 lab=CS8_3}
C {iopin.sym} 1100 -80 0 0 {name=p5 lab=CS8_4}
C {iopin.sym} 1100 -50 0 0 {name=p6 lab=CS8_5}
C {iopin.sym} 1100 -20 0 0 {name=p7 lab=CS8_6}
C {iopin.sym} 1100 10 0 0 {name=p8 lab=CS4}
C {iopin.sym} 1100 40 0 0 {name=p9 lab=CS2}
C {iopin.sym} 1100 70 0 0 {name=p10 lab=CS1}
C {ipin.sym} 1100 100 0 0 {name=p11 lab=GP8_0}
C {ipin.sym} 1100 130 0 0 {name=p12 lab=GN8_0}
C {ipin.sym} 1100 160 0 0 {name=p13 lab=GP8_1}
C {ipin.sym} 1100 190 0 0 {name=p14 lab=GN8_1}
C {ipin.sym} 1100 220 0 0 {name=p15 lab=GP8_2}
C {ipin.sym} 1100 250 0 0 {name=p16 lab=GN8_2}
C {ipin.sym} 1100 280 0 0 {name=p17 lab=GP8_3}
C {ipin.sym} 1100 310 0 0 {name=p18 lab=GN8_3}
C {ipin.sym} 1100 340 0 0 {name=p19 lab=GP8_4}
C {ipin.sym} 1100 370 0 0 {name=p20 lab=GN8_4}
C {ipin.sym} 1100 400 0 0 {name=p21 lab=GP8_5}
C {ipin.sym} 1100 430 0 0 {name=p22 lab=GN8_5}
C {ipin.sym} 1100 460 0 0 {name=p23 lab=GP8_6}
C {ipin.sym} 1100 490 0 0 {name=p24 lab=GN8_6}
C {ipin.sym} 1100 520 0 0 {name=p25 lab=GP4}
C {ipin.sym} 1100 550 0 0 {name=p26 lab=GN4}
C {ipin.sym} 1100 580 0 0 {name=p27 lab=GP2}
C {ipin.sym} 1100 610 0 0 {name=p28 lab=GN2}
C {ipin.sym} 1100 640 0 0 {name=p29 lab=GP1}
C {ipin.sym} 1100 670 0 0 {name=p30 lab=GN1}
C {iopin.sym} 1100 700 0 0 {name=p31 lab=P}
C {iopin.sym} 1100 730 0 0 {name=p32 lab=N}
C {iopin.sym} 1100 760 0 0 {name=p33 lab=VSS}
