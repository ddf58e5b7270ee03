v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each instance is one kavit_unit_source placed in the layout's arrangement. The 52 dummies of the ring} -120 -330 0 0 0.3 0.3 {}
T {have their drain and both gates on VSS, as drawn.} -120 -300 0 0 0.3 0.3 {}
C {kavit_unit_source.sym} 0 0 0 0 {name=xa8_0[7:0]}
C {lab_pin.sym} 0 -60 3 0 {name=l1 lab=A8_0}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} -60 20 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 0 60 1 0 {name=l4 lab=VSS}
C {kavit_unit_source.sym} 200 0 0 0 {name=xa8_1[7:0]}
C {lab_pin.sym} 200 -60 3 0 {name=l5 lab=A8_1}
C {lab_pin.sym} 140 -20 0 0 {name=l6 lab=VBC}
C {lab_pin.sym} 140 20 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 200 60 1 0 {name=l8 lab=VSS}
C {kavit_unit_source.sym} 400 0 0 0 {name=xa8_2[7:0]}
C {lab_pin.sym} 400 -60 3 0 {name=l9 lab=A8_2}
C {lab_pin.sym} 340 -20 0 0 {name=l10 lab=VBC}
C {lab_pin.sym} 340 20 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 400 60 1 0 {name=l12 lab=VSS}
C {kavit_unit_source.sym} 600 0 0 0 {name=xa8_3[7:0]}
C {lab_pin.sym} 600 -60 3 0 {name=l13 lab=A8_3}
C {lab_pin.sym} 540 -20 0 0 {name=l14 lab=VBC}
C {lab_pin.sym} 540 20 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 600 60 1 0 {name=l16 lab=VSS}
C {kavit_unit_source.sym} 800 0 0 0 {name=xa8_4[7:0]}
C {lab_pin.sym} 800 -60 3 0 {name=l17 lab=A8_4}
C {lab_pin.sym} 740 -20 0 0 {name=l18 lab=VBC}
C {lab_pin.sym} 740 20 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 800 60 1 0 {name=l20 lab=VSS}
C {kavit_unit_source.sym} 1000 0 0 0 {name=xa8_5[7:0]}
C {lab_pin.sym} 1000 -60 3 0 {name=l21 lab=A8_5}
C {lab_pin.sym} 940 -20 0 0 {name=l22 lab=VBC}
C {lab_pin.sym} 940 20 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1000 60 1 0 {name=l24 lab=VSS}
C {kavit_unit_source.sym} 0 220 0 0 {name=xa8_6[7:0]}
C {lab_pin.sym} 0 160 3 0 {name=l25 lab=A8_6}
C {lab_pin.sym} -60 200 0 0 {name=l26 lab=VBC}
C {lab_pin.sym} -60 240 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 0 280 1 0 {name=l28 lab=VSS}
C {kavit_unit_source.sym} 200 220 0 0 {name=xa4[3:0]}
C {lab_pin.sym} 200 160 3 0 {name=l29 lab=A4}
C {lab_pin.sym} 140 200 0 0 {name=l30 lab=VBC}
C {lab_pin.sym} 140 240 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 200 280 1 0 {name=l32 lab=VSS}
C {kavit_unit_source.sym} 400 220 0 0 {name=xa2[1:0]}
C {lab_pin.sym} 400 160 3 0 {name=l33 lab=A2}
C {lab_pin.sym} 340 200 0 0 {name=l34 lab=VBC}
C {lab_pin.sym} 340 240 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 400 280 1 0 {name=l36 lab=VSS}
C {kavit_unit_source.sym} 600 220 0 0 {name=xa1}
C {lab_pin.sym} 600 160 3 0 {name=l37 lab=A1}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=VBC}
C {lab_pin.sym} 540 240 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 600 280 1 0 {name=l40 lab=VSS}
C {kavit_unit_source.sym} 800 220 0 0 {name=xb8_0[7:0]}
C {lab_pin.sym} 800 160 3 0 {name=l41 lab=B8_0}
C {lab_pin.sym} 740 200 0 0 {name=l42 lab=VBC}
C {lab_pin.sym} 740 240 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 800 280 1 0 {name=l44 lab=VSS}
C {kavit_unit_source.sym} 1000 220 0 0 {name=xb8_1[7:0]}
C {lab_pin.sym} 1000 160 3 0 {name=l45 lab=B8_1}
C {lab_pin.sym} 940 200 0 0 {name=l46 lab=VBC}
C {lab_pin.sym} 940 240 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1000 280 1 0 {name=l48 lab=VSS}
C {kavit_unit_source.sym} 0 440 0 0 {name=xb8_2[7:0]}
C {lab_pin.sym} 0 380 3 0 {name=l49 lab=B8_2}
C {lab_pin.sym} -60 420 0 0 {name=l50 lab=VBC}
C {lab_pin.sym} -60 460 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 0 500 1 0 {name=l52 lab=VSS}
C {kavit_unit_source.sym} 200 440 0 0 {name=xb8_3[7:0]}
C {lab_pin.sym} 200 380 3 0 {name=l53 lab=B8_3}
C {lab_pin.sym} 140 420 0 0 {name=l54 lab=VBC}
C {lab_pin.sym} 140 460 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 200 500 1 0 {name=l56 lab=VSS}
C {kavit_unit_source.sym} 400 440 0 0 {name=xb8_4[7:0]}
C {lab_pin.sym} 400 380 3 0 {name=l57 lab=B8_4}
C {lab_pin.sym} 340 420 0 0 {name=l58 lab=VBC}
C {lab_pin.sym} 340 460 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 400 500 1 0 {name=l60 lab=VSS}
C {kavit_unit_source.sym} 600 440 0 0 {name=xb8_5[7:0]}
C {lab_pin.sym} 600 380 3 0 {name=l61 lab=B8_5}
C {lab_pin.sym} 540 420 0 0 {name=l62 lab=VBC}
C {lab_pin.sym} 540 460 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 600 500 1 0 {name=l64 lab=VSS}
C {kavit_unit_source.sym} 800 440 0 0 {name=xb8_6[7:0]}
C {lab_pin.sym} 800 380 3 0 {name=l65 lab=B8_6}
C {lab_pin.sym} 740 420 0 0 {name=l66 lab=VBC}
C {lab_pin.sym} 740 460 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 800 500 1 0 {name=l68 lab=VSS}
C {kavit_unit_source.sym} 1000 440 0 0 {name=xb4[3:0]}
C {lab_pin.sym} 1000 380 3 0 {name=l69 lab=B4}
C {lab_pin.sym} 940 420 0 0 {name=l70 lab=VBC}
C {lab_pin.sym} 940 460 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 1000 500 1 0 {name=l72 lab=VSS}
C {kavit_unit_source.sym} 0 660 0 0 {name=xb2[1:0]}
C {lab_pin.sym} 0 600 3 0 {name=l73 lab=B2}
C {lab_pin.sym} -60 640 0 0 {name=l74 lab=VBC}
C {lab_pin.sym} -60 680 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 0 720 1 0 {name=l76 lab=VSS}
C {kavit_unit_source.sym} 200 660 0 0 {name=xb1}
C {lab_pin.sym} 200 600 3 0 {name=l77 lab=B1}
C {lab_pin.sym} 140 640 0 0 {name=l78 lab=VBC}
C {lab_pin.sym} 140 680 0 0 {name=l79 lab=VBN}
C {lab_pin.sym} 200 720 1 0 {name=l80 lab=VSS}
C {kavit_unit_source.sym} 400 660 0 0 {name=xref[1:0]}
C {lab_pin.sym} 400 600 3 0 {name=l81 lab=REF}
C {lab_pin.sym} 340 640 0 0 {name=l82 lab=VBC}
C {lab_pin.sym} 340 680 0 0 {name=l83 lab=VBN}
C {lab_pin.sym} 400 720 1 0 {name=l84 lab=VSS}
C {kavit_unit_source.sym} 600 660 0 0 {name=xdummy[51:0]}
C {lab_pin.sym} 600 600 3 0 {name=l85 lab=VSS}
C {lab_pin.sym} 540 640 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 540 680 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 600 720 1 0 {name=l88 lab=VSS}
C {iopin.sym} 1400 -200 0 0 {name=p1 lab=A8_0}
C {iopin.sym} 1400 -170 0 0 {name=p2 lab=A8_1}
C {iopin.sym} 1400 -140 0 0 {name=p3 lab=A8_2}
C {iopin.sym} 1400 -110 0 0 {name=p4 lab=A8_3}
C {iopin.sym} 1400 -80 0 0 {name=p5 lab=A8_4}
C {iopin.sym} 1400 -50 0 0 {name=p6 lab=A8_5}
C {iopin.sym} 1400 -20 0 0 {name=p7 lab=A8_6}
C {iopin.sym} 1400 10 0 0 {name=p8 lab=A4}
C {iopin.sym} 1400 40 0 0 {name=p9 lab=A2}
C {iopin.sym} 1400 70 0 0 {name=p10 lab=A1}
C {iopin.sym} 1400 100 0 0 {name=p11 lab=B8_0}
C {iopin.sym} 1400 130 0 0 {name=p12 lab=B8_1}
C {iopin.sym} 1400 160 0 0 {name=p13 lab=B8_2}
C {iopin.sym} 1400 190 0 0 {name=p14 lab=B8_3}
C {iopin.sym} 1400 220 0 0 {name=p15 lab=B8_4}
C {iopin.sym} 1400 250 0 0 {name=p16 lab=B8_5}
C {iopin.sym} 1400 280 0 0 {name=p17 lab=B8_6}
C {iopin.sym} 1400 310 0 0 {name=p18 lab=B4}
C {iopin.sym} 1400 340 0 0 {name=p19 lab=B2}
C {iopin.sym} 1400 370 0 0 {name=p20 lab=B1}
C {iopin.sym} 1400 400 0 0 {name=p21 lab=REF}
C {ipin.sym} 1400 430 0 0 {name=p22 lab=VBN}
C {ipin.sym} 1400 460 0 0 {name=p23 lab=VBC}
C {iopin.sym} 1400 490 0 0 {name=p24 lab=VSS}
