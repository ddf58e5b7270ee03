v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc)} -260 -340 0 0 0.3 0.3 {}
T {every switch is 10 fingers of amux_w / 10, each one device (mult), as the layout extracts} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A_P}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PHA}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=A_N}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=DUMPP}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=PHB}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=A_P}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=DUMPN}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=PHB}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=A_N}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=PHB}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=B_P}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M6
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 170 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 240 200 0 0 {name=l22 lab=PHB}
C {lab_pin.sym} 280 230 0 1 {name=l23 lab=B_N}
C {lab_pin.sym} 280 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M7
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 170 0 1 {name=l25 lab=DUMPP}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=PHA}
C {lab_pin.sym} 540 230 0 1 {name=l27 lab=B_P}
C {lab_pin.sym} 540 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M8
W="tcleval([expr \{[kavit_size amux_w] / 10\}])"
L="tcleval([kavit_size amux_l])"
nf=1
mult=10
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 1 {name=l29 lab=DUMPN}
C {lab_pin.sym} 760 200 0 0 {name=l30 lab=PHA}
C {lab_pin.sym} 800 230 0 1 {name=l31 lab=B_N}
C {lab_pin.sym} 800 200 0 1 {name=l32 lab=VSS}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=A_P}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=A_N}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=B_P}
C {iopin.sym} -200 0 0 0 {name=p4 lab=B_N}
C {iopin.sym} -200 40 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -200 80 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -200 120 0 0 {name=p7 lab=DUMPP}
C {iopin.sym} -200 160 0 0 {name=p8 lab=DUMPN}
C {ipin.sym} -200 200 0 0 {name=p9 lab=PHA}
C {ipin.sym} -200 240 0 0 {name=p10 lab=PHB}
C {iopin.sym} -200 280 0 0 {name=p11 lab=VSS}
