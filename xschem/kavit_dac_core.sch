v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The array holds both sub-DACs' units and the reference units. REF is diode-connected on IREF. The decap holds VBC against AVDD ripple.} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=A8_0_GP}
C {ipin.sym} -900 -570 0 0 {name=p2 lab=A8_0_GN}
C {ipin.sym} -900 -540 0 0 {name=p3 lab=A8_1_GP}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=A8_1_GN}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=A8_2_GP}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=A8_2_GN}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=A8_3_GP}
C {ipin.sym} -900 -390 0 0 {name=p8 lab=A8_3_GN}
C {ipin.sym} -900 -360 0 0 {name=p9 lab=A8_4_GP}
C {ipin.sym} -900 -330 0 0 {name=p10 lab=A8_4_GN}
C {ipin.sym} -900 -300 0 0 {name=p11 lab=A8_5_GP}
C {ipin.sym} -900 -270 0 0 {name=p12 lab=A8_5_GN}
C {ipin.sym} -900 -240 0 0 {name=p13 lab=A8_6_GP}
C {ipin.sym} -900 -210 0 0 {name=p14 lab=A8_6_GN}
C {ipin.sym} -900 -180 0 0 {name=p15 lab=A4_GP}
C {ipin.sym} -900 -150 0 0 {name=p16 lab=A4_GN}
C {ipin.sym} -900 -120 0 0 {name=p17 lab=A2_GP}
C {ipin.sym} -900 -90 0 0 {name=p18 lab=A2_GN}
C {ipin.sym} -900 -60 0 0 {name=p19 lab=A1_GP}
C {ipin.sym} -900 -30 0 0 {name=p20 lab=A1_GN}
C {ipin.sym} -900 0 0 0 {name=p21 lab=B8_0_GP}
C {ipin.sym} -900 30 0 0 {name=p22 lab=B8_0_GN}
C {ipin.sym} -900 60 0 0 {name=p23 lab=B8_1_GP}
C {ipin.sym} -900 90 0 0 {name=p24 lab=B8_1_GN}
C {ipin.sym} -900 120 0 0 {name=p25 lab=B8_2_GP}
C {ipin.sym} -900 150 0 0 {name=p26 lab=B8_2_GN}
C {ipin.sym} -900 180 0 0 {name=p27 lab=B8_3_GP}
C {ipin.sym} -900 210 0 0 {name=p28 lab=B8_3_GN}
C {ipin.sym} -900 240 0 0 {name=p29 lab=B8_4_GP}
C {ipin.sym} -900 270 0 0 {name=p30 lab=B8_4_GN}
C {ipin.sym} -900 300 0 0 {name=p31 lab=B8_5_GP}
C {ipin.sym} -900 330 0 0 {name=p32 lab=B8_5_GN}
C {ipin.sym} -900 360 0 0 {name=p33 lab=B8_6_GP}
C {ipin.sym} -900 390 0 0 {name=p34 lab=B8_6_GN}
C {ipin.sym} -900 420 0 0 {name=p35 lab=B4_GP}
C {ipin.sym} -900 450 0 0 {name=p36 lab=B4_GN}
C {ipin.sym} -900 480 0 0 {name=p37 lab=B2_GP}
C {ipin.sym} -900 510 0 0 {name=p38 lab=B2_GN}
C {ipin.sym} -900 540 0 0 {name=p39 lab=B1_GP}
C {ipin.sym} -900 570 0 0 {name=p40 lab=B1_GN}
C {iopin.sym} -900 600 0 0 {name=p41 lab=A_P}
C {iopin.sym} -900 630 0 0 {name=p42 lab=A_N}
C {iopin.sym} -900 660 0 0 {name=p43 lab=B_P}
C {iopin.sym} -900 690 0 0 {name=p44 lab=B_N}
C {ipin.sym} -900 720 0 0 {name=p45 lab=IREF}
C {iopin.sym} -900 750 0 0 {name=p46 lab=AVDD}
C {iopin.sym} -900 780 0 0 {name=p47 lab=VSS}
C {kavit_unit_array.sym} 0 0 0 0 {name=xarray}
C {lab_pin.sym} -120 -240 0 0 {name=l1 lab=A8_0}
C {lab_pin.sym} -120 -220 0 0 {name=l2 lab=A8_1}
C {lab_pin.sym} -120 -200 0 0 {name=l3 lab=A8_2}
C {lab_pin.sym} -120 -180 0 0 {name=l4 lab=A8_3}
C {lab_pin.sym} -120 -160 0 0 {name=l5 lab=A8_4}
C {lab_pin.sym} -120 -140 0 0 {name=l6 lab=A8_5}
C {lab_pin.sym} -120 -120 0 0 {name=l7 lab=A8_6}
C {lab_pin.sym} -120 -100 0 0 {name=l8 lab=A4}
C {lab_pin.sym} -120 -80 0 0 {name=l9 lab=A2}
C {lab_pin.sym} -120 -60 0 0 {name=l10 lab=A1}
C {lab_pin.sym} -120 -40 0 0 {name=l11 lab=B8_0}
C {lab_pin.sym} -120 -20 0 0 {name=l12 lab=B8_1}
C {lab_pin.sym} -120 0 0 0 {name=l13 lab=B8_2}
C {lab_pin.sym} -120 20 0 0 {name=l14 lab=B8_3}
C {lab_pin.sym} -120 40 0 0 {name=l15 lab=B8_4}
C {lab_pin.sym} -120 60 0 0 {name=l16 lab=B8_5}
C {lab_pin.sym} -120 80 0 0 {name=l17 lab=B8_6}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=B4}
C {lab_pin.sym} -120 120 0 0 {name=l19 lab=B2}
C {lab_pin.sym} -120 140 0 0 {name=l20 lab=B1}
C {lab_pin.sym} -120 160 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} -120 180 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} -120 200 0 0 {name=l23 lab=VBC}
C {lab_pin.sym} -120 220 0 0 {name=l24 lab=VSS}
C {kavit_cascode_mirror.sym} 0 500 0 0 {name=xmirror}
C {lab_pin.sym} -120 460 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} -120 480 0 0 {name=l26 lab=VBC}
C {lab_pin.sym} -120 500 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} -120 520 0 0 {name=l28 lab=VSS}
C {kavit_decap.sym} 0 700 0 0 {name=xdecap}
C {lab_pin.sym} -120 680 0 0 {name=l95 lab=VBC}
C {lab_pin.sym} -120 700 0 0 {name=l96 lab=VSS}
C {kavit_subdac.sym} 600 -200 0 0 {name=xa}
C {lab_pin.sym} 420 -300 0 0 {name=l29 lab=A8_0}
C {lab_pin.sym} 460 -300 0 0 {name=l30 lab=A8_1}
C {lab_pin.sym} 500 -300 0 0 {name=l31 lab=A8_2}
C {lab_pin.sym} 540 -300 0 0 {name=l32 lab=A8_3}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=A8_4}
C {lab_pin.sym} 620 -300 0 0 {name=l34 lab=A8_5}
C {lab_pin.sym} 660 -300 0 0 {name=l35 lab=A8_6}
C {lab_pin.sym} 700 -300 0 0 {name=l36 lab=A4}
C {lab_pin.sym} 740 -300 0 0 {name=l37 lab=A2}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=A1}
C {lab_pin.sym} 410 -100 0 0 {name=l39 lab=A8_0_GP}
C {lab_pin.sym} 430 -100 0 0 {name=l40 lab=A8_0_GN}
C {lab_pin.sym} 450 -100 0 0 {name=l41 lab=A8_1_GP}
C {lab_pin.sym} 470 -100 0 0 {name=l42 lab=A8_1_GN}
C {lab_pin.sym} 490 -100 0 0 {name=l43 lab=A8_2_GP}
C {lab_pin.sym} 510 -100 0 0 {name=l44 lab=A8_2_GN}
C {lab_pin.sym} 530 -100 0 0 {name=l45 lab=A8_3_GP}
C {lab_pin.sym} 550 -100 0 0 {name=l46 lab=A8_3_GN}
C {lab_pin.sym} 570 -100 0 0 {name=l47 lab=A8_4_GP}
C {lab_pin.sym} 590 -100 0 0 {name=l48 lab=A8_4_GN}
C {lab_pin.sym} 610 -100 0 0 {name=l49 lab=A8_5_GP}
C {lab_pin.sym} 630 -100 0 0 {name=l50 lab=A8_5_GN}
C {lab_pin.sym} 650 -100 0 0 {name=l51 lab=A8_6_GP}
C {lab_pin.sym} 670 -100 0 0 {name=l52 lab=A8_6_GN}
C {lab_pin.sym} 690 -100 0 0 {name=l53 lab=A4_GP}
C {lab_pin.sym} 710 -100 0 0 {name=l54 lab=A4_GN}
C {lab_pin.sym} 730 -100 0 0 {name=l55 lab=A2_GP}
C {lab_pin.sym} 750 -100 0 0 {name=l56 lab=A2_GN}
C {lab_pin.sym} 770 -100 0 0 {name=l57 lab=A1_GP}
C {lab_pin.sym} 790 -100 0 0 {name=l58 lab=A1_GN}
C {lab_pin.sym} 840 -220 0 0 {name=l59 lab=A_P}
C {lab_pin.sym} 840 -180 0 0 {name=l60 lab=A_N}
C {lab_pin.sym} 360 -200 0 0 {name=l61 lab=VSS}
C {kavit_subdac.sym} 600 300 0 0 {name=xb}
C {lab_pin.sym} 420 200 0 0 {name=l62 lab=B8_0}
C {lab_pin.sym} 460 200 0 0 {name=l63 lab=B8_1}
C {lab_pin.sym} 500 200 0 0 {name=l64 lab=B8_2}
C {lab_pin.sym} 540 200 0 0 {name=l65 lab=B8_3}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=B8_4}
C {lab_pin.sym} 620 200 0 0 {name=l67 lab=B8_5}
C {lab_pin.sym} 660 200 0 0 {name=l68 lab=B8_6}
C {lab_pin.sym} 700 200 0 0 {name=l69 lab=B4}
C {lab_pin.sym} 740 200 0 0 {name=l70 lab=B2}
C {lab_pin.sym} 780 200 0 0 {name=l71 lab=B1}
C {lab_pin.sym} 410 400 0 0 {name=l72 lab=B8_0_GP}
C {lab_pin.sym} 430 400 0 0 {name=l73 lab=B8_0_GN}
C {lab_pin.sym} 450 400 0 0 {name=l74 lab=B8_1_GP}
C {lab_pin.sym} 470 400 0 0 {name=l75 lab=B8_1_GN}
C {lab_pin.sym} 490 400 0 0 {name=l76 lab=B8_2_GP}
C {lab_pin.sym} 510 400 0 0 {name=l77 lab=B8_2_GN}
C {lab_pin.sym} 530 400 0 0 {name=l78 lab=B8_3_GP}
C {lab_pin.sym} 550 400 0 0 {name=l79 lab=B8_3_GN}
C {lab_pin.sym} 570 400 0 0 {name=l80 lab=B8_4_GP}
C {lab_pin.sym} 590 400 0 0 {name=l81 lab=B8_4_GN}
C {lab_pin.sym} 610 400 0 0 {name=l82 lab=B8_5_GP}
C {lab_pin.sym} 630 400 0 0 {name=l83 lab=B8_5_GN}
C {lab_pin.sym} 650 400 0 0 {name=l84 lab=B8_6_GP}
C {lab_pin.sym} 670 400 0 0 {name=l85 lab=B8_6_GN}
C {lab_pin.sym} 690 400 0 0 {name=l86 lab=B4_GP}
C {lab_pin.sym} 710 400 0 0 {name=l87 lab=B4_GN}
C {lab_pin.sym} 730 400 0 0 {name=l88 lab=B2_GP}
C {lab_pin.sym} 750 400 0 0 {name=l89 lab=B2_GN}
C {lab_pin.sym} 770 400 0 0 {name=l90 lab=B1_GP}
C {lab_pin.sym} 790 400 0 0 {name=l91 lab=B1_GN}
C {lab_pin.sym} 840 280 0 0 {name=l92 lab=B_P}
C {lab_pin.sym} 840 320 0 0 {name=l93 lab=B_N}
C {lab_pin.sym} 360 300 0 0 {name=l94 lab=VSS}
