v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sub-DAC A's strip XA drives the core's A cells and B's strip XB its B cells, each cell from its own data bit.} -300 -760 0 0 0.3 0.3 {}
T {A data bit of 1 raises GN and steers the cell to N, so code 63 gives OUTP - OUTN = +200 mV.} -300 -720 0 0 0.3 0.3 {}
T {A drives OUTP and OUTN while CK is high, B while CK is low.} -300 -680 0 0 0.3 0.3 {}
C {kavit_dac_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -190 120 0 0 {name=l1 lab=A8_0_GP}
C {lab_pin.sym} -170 120 0 0 {name=l2 lab=A8_0_GN}
C {lab_pin.sym} -150 120 0 0 {name=l3 lab=A8_1_GP}
C {lab_pin.sym} -130 120 0 0 {name=l4 lab=A8_1_GN}
C {lab_pin.sym} -110 120 0 0 {name=l5 lab=A8_2_GP}
C {lab_pin.sym} -90 120 0 0 {name=l6 lab=A8_2_GN}
C {lab_pin.sym} -70 120 0 0 {name=l7 lab=A8_3_GP}
C {lab_pin.sym} -50 120 1 0 {name=l8 lab=A8_3_GN}
C {lab_pin.sym} -30 120 1 0 {name=l9 lab=A8_4_GP}
C {lab_pin.sym} -10 120 1 0 {name=l10 lab=A8_4_GN}
C {lab_pin.sym} 10 120 1 0 {name=l11 lab=A8_5_GP}
C {lab_pin.sym} 30 120 1 0 {name=l12 lab=A8_5_GN}
C {lab_pin.sym} 50 120 1 0 {name=l13 lab=A8_6_GP}
C {lab_pin.sym} 70 120 1 0 {name=l14 lab=A8_6_GN}
C {lab_pin.sym} 90 120 1 0 {name=l15 lab=A4_GP}
C {lab_pin.sym} 110 120 1 0 {name=l16 lab=A4_GN}
C {lab_pin.sym} 130 120 1 0 {name=l17 lab=A2_GP}
C {lab_pin.sym} 150 120 1 0 {name=l18 lab=A2_GN}
C {lab_pin.sym} 170 120 1 0 {name=l19 lab=A1_GP}
C {lab_pin.sym} 190 120 1 0 {name=l20 lab=A1_GN}
C {lab_pin.sym} -190 -120 0 0 {name=l21 lab=B8_0_GP}
C {lab_pin.sym} -170 -120 0 0 {name=l22 lab=B8_0_GN}
C {lab_pin.sym} -150 -120 0 0 {name=l23 lab=B8_1_GP}
C {lab_pin.sym} -130 -120 0 0 {name=l24 lab=B8_1_GN}
C {lab_pin.sym} -110 -120 0 0 {name=l25 lab=B8_2_GP}
C {lab_pin.sym} -90 -120 0 0 {name=l26 lab=B8_2_GN}
C {lab_pin.sym} -70 -120 0 0 {name=l27 lab=B8_3_GP}
C {lab_pin.sym} -50 -120 3 0 {name=l28 lab=B8_3_GN}
C {lab_pin.sym} -30 -120 3 0 {name=l29 lab=B8_4_GP}
C {lab_pin.sym} -10 -120 3 0 {name=l30 lab=B8_4_GN}
C {lab_pin.sym} 10 -120 3 0 {name=l31 lab=B8_5_GP}
C {lab_pin.sym} 30 -120 3 0 {name=l32 lab=B8_5_GN}
C {lab_pin.sym} 50 -120 3 0 {name=l33 lab=B8_6_GP}
C {lab_pin.sym} 70 -120 3 0 {name=l34 lab=B8_6_GN}
C {lab_pin.sym} 90 -120 3 0 {name=l35 lab=B4_GP}
C {lab_pin.sym} 110 -120 3 0 {name=l36 lab=B4_GN}
C {lab_pin.sym} 130 -120 3 0 {name=l37 lab=B2_GP}
C {lab_pin.sym} 150 -120 3 0 {name=l38 lab=B2_GN}
C {lab_pin.sym} 170 -120 3 0 {name=l39 lab=B1_GP}
C {lab_pin.sym} 190 -120 3 0 {name=l40 lab=B1_GN}
C {lab_pin.sym} 240 -60 0 1 {name=l41 lab=A_P}
C {lab_pin.sym} 240 -20 0 1 {name=l42 lab=A_N}
C {lab_pin.sym} 240 20 0 1 {name=l43 lab=B_P}
C {lab_pin.sym} 240 60 0 1 {name=l44 lab=B_N}
C {lab_pin.sym} -240 -40 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} -240 0 0 0 {name=l46 lab=AVDD}
C {lab_pin.sym} -240 40 0 0 {name=l47 lab=VSS}
C {kavit_driver_strip.sym} 0 400 0 0 {name=XA}
C {lab_pin.sym} -180 500 0 0 {name=l48 lab=DA_T[0]}
C {lab_pin.sym} -140 500 0 0 {name=l49 lab=DA_T[1]}
C {lab_pin.sym} -100 500 0 0 {name=l50 lab=DA_T[2]}
C {lab_pin.sym} -60 500 0 0 {name=l51 lab=DA_T[3]}
C {lab_pin.sym} -20 500 1 0 {name=l52 lab=DA_T[4]}
C {lab_pin.sym} 20 500 1 0 {name=l53 lab=DA_T[5]}
C {lab_pin.sym} 60 500 1 0 {name=l54 lab=DA_T[6]}
C {lab_pin.sym} 100 500 1 0 {name=l55 lab=DA_B[2]}
C {lab_pin.sym} 140 500 1 0 {name=l56 lab=DA_B[1]}
C {lab_pin.sym} 180 500 1 0 {name=l57 lab=DA_B[0]}
C {lab_pin.sym} -190 300 0 0 {name=l58 lab=A8_0_GP}
C {lab_pin.sym} -170 300 0 0 {name=l59 lab=A8_0_GN}
C {lab_pin.sym} -150 300 0 0 {name=l60 lab=A8_1_GP}
C {lab_pin.sym} -130 300 0 0 {name=l61 lab=A8_1_GN}
C {lab_pin.sym} -110 300 0 0 {name=l62 lab=A8_2_GP}
C {lab_pin.sym} -90 300 0 0 {name=l63 lab=A8_2_GN}
C {lab_pin.sym} -70 300 0 0 {name=l64 lab=A8_3_GP}
C {lab_pin.sym} -50 300 3 0 {name=l65 lab=A8_3_GN}
C {lab_pin.sym} -30 300 3 0 {name=l66 lab=A8_4_GP}
C {lab_pin.sym} -10 300 3 0 {name=l67 lab=A8_4_GN}
C {lab_pin.sym} 10 300 3 0 {name=l68 lab=A8_5_GP}
C {lab_pin.sym} 30 300 3 0 {name=l69 lab=A8_5_GN}
C {lab_pin.sym} 50 300 3 0 {name=l70 lab=A8_6_GP}
C {lab_pin.sym} 70 300 3 0 {name=l71 lab=A8_6_GN}
C {lab_pin.sym} 90 300 3 0 {name=l72 lab=A4_GP}
C {lab_pin.sym} 110 300 3 0 {name=l73 lab=A4_GN}
C {lab_pin.sym} 130 300 3 0 {name=l74 lab=A2_GP}
C {lab_pin.sym} 150 300 3 0 {name=l75 lab=A2_GN}
C {lab_pin.sym} 170 300 3 0 {name=l76 lab=A1_GP}
C {lab_pin.sym} 190 300 3 0 {name=l77 lab=A1_GN}
C {lab_pin.sym} -240 380 0 0 {name=l78 lab=DVDD}
C {lab_pin.sym} -240 420 0 0 {name=l79 lab=VSS}
C {kavit_driver_strip.sym} 0 -400 0 0 {name=XB}
C {lab_pin.sym} -180 -300 0 0 {name=l80 lab=DB_T[0]}
C {lab_pin.sym} -140 -300 0 0 {name=l81 lab=DB_T[1]}
C {lab_pin.sym} -100 -300 0 0 {name=l82 lab=DB_T[2]}
C {lab_pin.sym} -60 -300 0 0 {name=l83 lab=DB_T[3]}
C {lab_pin.sym} -20 -300 1 0 {name=l84 lab=DB_T[4]}
C {lab_pin.sym} 20 -300 1 0 {name=l85 lab=DB_T[5]}
C {lab_pin.sym} 60 -300 1 0 {name=l86 lab=DB_T[6]}
C {lab_pin.sym} 100 -300 1 0 {name=l87 lab=DB_B[2]}
C {lab_pin.sym} 140 -300 1 0 {name=l88 lab=DB_B[1]}
C {lab_pin.sym} 180 -300 1 0 {name=l89 lab=DB_B[0]}
C {lab_pin.sym} -190 -500 0 0 {name=l90 lab=B8_0_GP}
C {lab_pin.sym} -170 -500 0 0 {name=l91 lab=B8_0_GN}
C {lab_pin.sym} -150 -500 0 0 {name=l92 lab=B8_1_GP}
C {lab_pin.sym} -130 -500 0 0 {name=l93 lab=B8_1_GN}
C {lab_pin.sym} -110 -500 0 0 {name=l94 lab=B8_2_GP}
C {lab_pin.sym} -90 -500 0 0 {name=l95 lab=B8_2_GN}
C {lab_pin.sym} -70 -500 0 0 {name=l96 lab=B8_3_GP}
C {lab_pin.sym} -50 -500 3 0 {name=l97 lab=B8_3_GN}
C {lab_pin.sym} -30 -500 3 0 {name=l98 lab=B8_4_GP}
C {lab_pin.sym} -10 -500 3 0 {name=l99 lab=B8_4_GN}
C {lab_pin.sym} 10 -500 3 0 {name=l100 lab=B8_5_GP}
C {lab_pin.sym} 30 -500 3 0 {name=l101 lab=B8_5_GN}
C {lab_pin.sym} 50 -500 3 0 {name=l102 lab=B8_6_GP}
C {lab_pin.sym} 70 -500 3 0 {name=l103 lab=B8_6_GN}
C {lab_pin.sym} 90 -500 3 0 {name=l104 lab=B4_GP}
C {lab_pin.sym} 110 -500 3 0 {name=l105 lab=B4_GN}
C {lab_pin.sym} 130 -500 3 0 {name=l106 lab=B2_GP}
C {lab_pin.sym} 150 -500 3 0 {name=l107 lab=B2_GN}
C {lab_pin.sym} 170 -500 3 0 {name=l108 lab=B1_GP}
C {lab_pin.sym} 190 -500 3 0 {name=l109 lab=B1_GN}
C {lab_pin.sym} -240 -420 0 0 {name=l110 lab=DVDD}
C {lab_pin.sym} -240 -380 0 0 {name=l111 lab=VSS}
C {kavit_amux.sym} 700 0 0 0 {name=xamux}
C {lab_pin.sym} 580 -90 0 0 {name=l112 lab=A_P}
C {lab_pin.sym} 580 -50 0 0 {name=l113 lab=A_N}
C {lab_pin.sym} 580 -10 0 0 {name=l114 lab=B_P}
C {lab_pin.sym} 580 30 0 0 {name=l115 lab=B_N}
C {lab_pin.sym} 820 -90 0 1 {name=l116 lab=OUTP}
C {lab_pin.sym} 820 -50 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 820 -10 0 1 {name=l118 lab=DUMPP}
C {lab_pin.sym} 820 30 0 1 {name=l119 lab=DUMPN}
C {lab_pin.sym} 660 150 1 0 {name=l120 lab=PHA}
C {lab_pin.sym} 700 150 1 0 {name=l121 lab=PHB}
C {lab_pin.sym} 740 150 1 0 {name=l122 lab=VSS}
C {kavit_clock_buffer.sym} 700 350 0 0 {name=xbuffer}
C {lab_pin.sym} 640 350 0 0 {name=l123 lab=CK}
C {lab_pin.sym} 760 330 0 1 {name=l124 lab=PHA}
C {lab_pin.sym} 760 370 0 1 {name=l125 lab=PHB}
C {lab_pin.sym} 700 270 3 0 {name=l126 lab=DVDD}
C {lab_pin.sym} 700 430 1 0 {name=l127 lab=VSS}
C {kavit_load.sym} 1150 0 0 0 {name=xload}
C {lab_pin.sym} 1030 -50 0 0 {name=l128 lab=OUTP}
C {lab_pin.sym} 1030 -30 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} 1030 -10 0 0 {name=l130 lab=DUMPP}
C {lab_pin.sym} 1030 10 0 0 {name=l131 lab=DUMPN}
C {lab_pin.sym} 1030 30 0 0 {name=l132 lab=AVDD}
C {lab_pin.sym} 1030 50 0 0 {name=l133 lab=VSS}
C {iopin.sym} -700 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -700 -260 0 1 {name=p2 lab=DVDD}
C {iopin.sym} -700 -220 0 1 {name=p3 lab=VSS}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=IREF}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=CK}
C {ipin.sym} -700 -100 0 0 {name=p6 lab=DA_T[6:0]}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=DA_B[2:0]}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=DB_T[6:0]}
C {ipin.sym} -700 20 0 0 {name=p9 lab=DB_B[2:0]}
C {opin.sym} 1500 60 0 0 {name=p10 lab=OUTP}
C {opin.sym} 1500 100 0 0 {name=p11 lab=OUTN}
