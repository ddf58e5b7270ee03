v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each instance is one switch driver of the strip, left to right as placed in the layout.} -60 -260 0 0 0.3 0.3 {}
T {A data bit of 1 raises GN, which steers its cell's current to the N line.} -60 -230 0 0 0.3 0.3 {}
C {kavit_switch_driver.sym} 0 0 0 0 {name=x8_0}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=D8_0}
C {lab_pin.sym} 60 -20 0 1 {name=l2 lab=GP8_0}
C {lab_pin.sym} 60 20 0 1 {name=l3 lab=GN8_0}
C {lab_pin.sym} 0 -80 3 0 {name=l4 lab=DVDD}
C {lab_pin.sym} 0 80 1 0 {name=l5 lab=VSS}
C {kavit_switch_driver.sym} 200 0 0 0 {name=x8_1}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=D8_1}
C {lab_pin.sym} 260 -20 0 1 {name=l7 lab=GP8_1}
C {lab_pin.sym} 260 20 0 1 {name=l8 lab=GN8_1}
C {lab_pin.sym} 200 -80 3 0 {name=l9 lab=DVDD}
C {lab_pin.sym} 200 80 1 0 {name=l10 lab=VSS}
C {kavit_switch_driver.sym} 400 0 0 0 {name=x8_2}
C {lab_pin.sym} 340 0 0 0 {name=l11 lab=D8_2}
C {lab_pin.sym} 460 -20 0 1 {name=l12 lab=GP8_2}
C {lab_pin.sym} 460 20 0 1 {name=l13 lab=GN8_2}
C {lab_pin.sym} 400 -80 3 0 {name=l14 lab=DVDD}
C {lab_pin.sym} 400 80 1 0 {name=l15 lab=VSS}
C {kavit_switch_driver.sym} 600 0 0 0 {name=x8_3}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=D8_3}
C {lab_pin.sym} 660 -20 0 1 {name=l17 lab=GP8_3}
C {lab_pin.sym} 660 20 0 1 {name=l18 lab=GN8_3}
C {lab_pin.sym} 600 -80 3 0 {name=l19 lab=DVDD}
C {lab_pin.sym} 600 80 1 0 {name=l20 lab=VSS}
C {kavit_switch_driver.sym} 800 0 0 0 {name=x8_4}
C {lab_pin.sym} 740 0 0 0 {name=l21 lab=D8_4}
C {lab_pin.sym} 860 -20 0 1 {name=l22 lab=GP8_4}
C {lab_pin.sym} 860 20 0 1 {name=l23 lab=GN8_4}
C {lab_pin.sym} 800 -80 3 0 {name=l24 lab=DVDD}
C {lab_pin.sym} 800 80 1 0 {name=l25 lab=VSS}
C {kavit_switch_driver.sym} 0 260 0 0 {name=x8_5}
C {lab_pin.sym} -60 260 0 0 {name=l26 lab=D8_5}
C {lab_pin.sym} 60 240 0 1 {name=l27 lab=GP8_5}
C {lab_pin.sym} 60 280 0 1 {name=l28 lab=GN8_5}
C {lab_pin.sym} 0 180 3 0 {name=l29 lab=DVDD}
C {lab_pin.sym} 0 340 1 0 {name=l30 lab=VSS}
C {kavit_switch_driver.sym} 200 260 0 0 {name=x8_6}
C {lab_pin.sym} 140 260 0 0 {name=l31 lab=D8_6}
C {lab_pin.sym} 260 240 0 1 {name=l32 lab=GP8_6}
C {lab_pin.sym} 260 280 0 1 {name=l33 lab=GN8_6}
C {lab_pin.sym} 200 180 3 0 {name=l34 lab=DVDD}
C {lab_pin.sym} 200 340 1 0 {name=l35 lab=VSS}
C {kavit_switch_driver.sym} 400 260 0 0 {name=x4}
C {lab_pin.sym} 340 260 0 0 {name=l36 lab=D4}
C {lab_pin.sym} 460 240 0 1 {name=l37 lab=GP4}
C {lab_pin.sym} 460 280 0 1 {name=l38 lab=GN4}
C {lab_pin.sym} 400 180 3 0 {name=l39 lab=DVDD}
C {lab_pin.sym} 400 340 1 0 {name=l40 lab=VSS}
C {kavit_switch_driver.sym} 600 260 0 0 {name=x2}
C {lab_pin.sym} 540 260 0 0 {name=l41 lab=D2}
C {lab_pin.sym} 660 240 0 1 {name=l42 lab=GP2}
C {lab_pin.sym} 660 280 0 1 {name=l43 lab=GN2}
C {lab_pin.sym} 600 180 3 0 {name=l44 lab=DVDD}
C {lab_pin.sym} 600 340 1 0 {name=l45 lab=VSS}
C {kavit_switch_driver.sym} 800 260 0 0 {name=x1}
C {lab_pin.sym} 740 260 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 860 240 0 1 {name=l47 lab=GP1}
C {lab_pin.sym} 860 280 0 1 {name=l48 lab=GN1}
C {lab_pin.sym} 800 180 3 0 {name=l49 lab=DVDD}
C {lab_pin.sym} 800 340 1 0 {name=l50 lab=VSS}
C {ipin.sym} -300 700 0 0 {name=p1 lab=D8_0}
C {ipin.sym} -300 730 0 0 {name=p2 lab=D8_1}
C {ipin.sym} -300 760 0 0 {name=p3 lab=D8_2}
C {ipin.sym} -300 790 0 0 {name=p4 lab=D8_3}
C {ipin.sym} -300 820 0 0 {name=p5 lab=D8_4}
C {ipin.sym} -300 850 0 0 {name=p6 lab=D8_5}
C {ipin.sym} -300 880 0 0 {name=p7 lab=D8_6}
C {ipin.sym} -300 910 0 0 {name=p8 lab=D4}
C {ipin.sym} -300 940 0 0 {name=p9 lab=D2}
C {ipin.sym} -300 970 0 0 {name=p10 lab=D1}
C {opin.sym} 1200 1000 0 0 {name=p11 lab=GP8_0}
C {opin.sym} 1200 1030 0 0 {name=p12 lab=GN8_0}
C {opin.sym} 1200 1060 0 0 {name=p13 lab=GP8_1}
C {opin.sym} 1200 1090 0 0 {name=p14 lab=GN8_1}
C {opin.sym} 1200 1120 0 0 {name=p15 lab=GP8_2}
C {opin.sym} 1200 1150 0 0 {name=p16 lab=GN8_2}
C {opin.sym} 1200 1180 0 0 {name=p17 lab=GP8_3}
C {opin.sym} 1200 1210 0 0 {name=p18 lab=GN8_3}
C {opin.sym} 1200 1240 0 0 {name=p19 lab=GP8_4}
C {opin.sym} 1200 1270 0 0 {name=p20 lab=GN8_4}
C {opin.sym} 1200 1300 0 0 {name=p21 lab=GP8_5}
C {opin.sym} 1200 1330 0 0 {name=p22 lab=GN8_5}
C {opin.sym} 1200 1360 0 0 {name=p23 lab=GP8_6}
C {opin.sym} 1200 1390 0 0 {name=p24 lab=GN8_6}
C {opin.sym} 1200 1420 0 0 {name=p25 lab=GP4}
C {opin.sym} 1200 1450 0 0 {name=p26 lab=GN4}
C {opin.sym} 1200 1480 0 0 {name=p27 lab=GP2}
C {opin.sym} 1200 1510 0 0 {name=p28 lab=GN2}
C {opin.sym} 1200 1540 0 0 {name=p29 lab=GP1}
C {opin.sym} 1200 1570 0 0 {name=p30 lab=GN1}
C {iopin.sym} -300 1600 0 1 {name=p31 lab=DVDD}
C {iopin.sym} -300 1630 0 1 {name=p32 lab=VSS}
