v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L and nf come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc)} -260 -420 0 0 0.3 0.3 {}
T {GP = NAND(D, GN) and GN = NAND(DBAR, GP): a falling output waits for the other to rise} -260 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
W="tcleval([expr \{2 * [kavit_size drv_p_w]\}])"
L="tcleval([kavit_size drv_l])"
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=DBAR}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
W="tcleval([expr \{2 * [kavit_size drv_n_w]\}])"
L="tcleval([kavit_size drv_l])"
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=DBAR}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3
W="tcleval([kavit_size drv_p_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=DVDD}
C {lab_pin.sym} 320 -170 0 1 {name=l10 lab=GP}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=D}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M4
W="tcleval([kavit_size drv_p_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=DVDD}
C {lab_pin.sym} 520 -170 0 1 {name=l14 lab=GP}
C {lab_pin.sym} 480 -200 0 0 {name=l15 lab=GN}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5
W="tcleval([kavit_size drv_n_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=GP_STACK}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=GN}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M6
W="tcleval([kavit_size drv_n_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=GP_STACK}
C {lab_pin.sym} 420 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l23 lab=D}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7
W="tcleval([kavit_size drv_p_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=DVDD}
C {lab_pin.sym} 820 -170 0 1 {name=l26 lab=GN}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=DBAR}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8
W="tcleval([kavit_size drv_p_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l29 lab=DVDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l30 lab=GN}
C {lab_pin.sym} 980 -200 0 0 {name=l31 lab=GP}
C {lab_pin.sym} 1020 -200 0 1 {name=l32 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9
W="tcleval([kavit_size drv_n_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=GN}
C {lab_pin.sym} 920 30 0 1 {name=l34 lab=GN_STACK}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M10
W="tcleval([kavit_size drv_n_w])"
L="tcleval([kavit_size drv_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 120 0 1 {name=l37 lab=GN_STACK}
C {lab_pin.sym} 920 180 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l39 lab=DBAR}
C {lab_pin.sym} 920 150 0 1 {name=l40 lab=VSS}
C {ipin.sym} -200 350 0 0 {name=p1 lab=D}
C {opin.sym} 1200 300 0 0 {name=p2 lab=GP}
C {opin.sym} 1200 350 0 0 {name=p3 lab=GN}
C {iopin.sym} -200 400 0 1 {name=p4 lab=DVDD}
C {iopin.sym} -200 450 0 1 {name=p5 lab=VSS}
