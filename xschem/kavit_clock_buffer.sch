v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L and mult come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc); every finger is a device of its own (mult)} -260 -520 0 0 0.3 0.3 {}
T {CK splits into a pass gate (T) and an inverter (C); PHA = NAND(DB, PHB), PHB = NAND(DA, PHA)} -260 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MSN
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_split_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=C}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MSP
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_split_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=C}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=DVDD}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MTN
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pass_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=T}
C {lab_pin.sym} 620 -270 0 1 {name=l10 lab=CK}
C {lab_pin.sym} 580 -300 0 0 {name=l11 lab=DVDD}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MTP
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pass_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 1 {name=l13 lab=T}
C {lab_pin.sym} 920 -330 0 1 {name=l14 lab=CK}
C {lab_pin.sym} 880 -300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l16 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MA1N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pre_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l17 lab=TB}
C {lab_pin.sym} 20 -20 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 -50 0 0 {name=l19 lab=T}
C {lab_pin.sym} 20 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MA1P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pre_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -20 0 1 {name=l21 lab=TB}
C {lab_pin.sym} 320 -80 0 1 {name=l22 lab=DVDD}
C {lab_pin.sym} 280 -50 0 0 {name=l23 lab=T}
C {lab_pin.sym} 320 -50 0 1 {name=l24 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MB1N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pre_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -80 0 1 {name=l25 lab=CT}
C {lab_pin.sym} 620 -20 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 580 -50 0 0 {name=l27 lab=C}
C {lab_pin.sym} 620 -50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MB1P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_pre_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -20 0 1 {name=l29 lab=CT}
C {lab_pin.sym} 920 -80 0 1 {name=l30 lab=DVDD}
C {lab_pin.sym} 880 -50 0 0 {name=l31 lab=C}
C {lab_pin.sym} 920 -50 0 1 {name=l32 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA2N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_drv_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=DA}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=TB}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MA2P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_drv_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=DA}
C {lab_pin.sym} 320 170 0 1 {name=l38 lab=DVDD}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=TB}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MB2N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_drv_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=CT}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MB2P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_drv_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=DB}
C {lab_pin.sym} 920 170 0 1 {name=l46 lab=DVDD}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=CT}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MA3P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 480 0 1 {name=l49 lab=PHA}
C {lab_pin.sym} 20 420 0 1 {name=l50 lab=DVDD}
C {lab_pin.sym} -20 450 0 0 {name=l51 lab=DB}
C {lab_pin.sym} 20 450 0 1 {name=l52 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MA4P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 480 0 1 {name=l53 lab=PHA}
C {lab_pin.sym} 320 420 0 1 {name=l54 lab=DVDD}
C {lab_pin.sym} 280 450 0 0 {name=l55 lab=PHB}
C {lab_pin.sym} 320 450 0 1 {name=l56 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MA4N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 420 0 1 {name=l57 lab=PHA}
C {lab_pin.sym} 620 480 0 1 {name=l58 lab=SA}
C {lab_pin.sym} 580 450 0 0 {name=l59 lab=PHB}
C {lab_pin.sym} 620 450 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MA3N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 420 0 1 {name=l61 lab=SA}
C {lab_pin.sym} 920 480 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 880 450 0 0 {name=l63 lab=DB}
C {lab_pin.sym} 920 450 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MB3P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 1 {name=l65 lab=PHB}
C {lab_pin.sym} 20 670 0 1 {name=l66 lab=DVDD}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=DA}
C {lab_pin.sym} 20 700 0 1 {name=l68 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MB4P
W="tcleval([kavit_size clk_p_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_p_m])"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 730 0 1 {name=l69 lab=PHB}
C {lab_pin.sym} 320 670 0 1 {name=l70 lab=DVDD}
C {lab_pin.sym} 280 700 0 0 {name=l71 lab=PHA}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MB4N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 1 {name=l73 lab=PHB}
C {lab_pin.sym} 620 730 0 1 {name=l74 lab=SB}
C {lab_pin.sym} 580 700 0 0 {name=l75 lab=PHA}
C {lab_pin.sym} 620 700 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MB3N
W="tcleval([kavit_size clk_n_w])"
L="tcleval([kavit_size clk_l])"
nf=1
mult="tcleval([kavit_size clk_nand_n_m])"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l77 lab=SB}
C {lab_pin.sym} 920 730 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 880 700 0 0 {name=l79 lab=DA}
C {lab_pin.sym} 920 700 0 1 {name=l80 lab=VSS}
C {ipin.sym} -200 1200 0 0 {name=p1 lab=CK}
C {opin.sym} 1200 1150 0 0 {name=p2 lab=PHA}
C {opin.sym} 1200 1200 0 0 {name=p3 lab=PHB}
C {iopin.sym} -200 1250 0 1 {name=p4 lab=DVDD}
C {iopin.sym} -200 1300 0 1 {name=p5 lab=VSS}
