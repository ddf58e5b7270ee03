v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L and nf come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc)} -260 -420 0 0 0.3 0.3 {}
T {IREF enters VBN, where the array's REF units are tied above; M1 copies one unit current} -260 -380 0 0 0.3 0.3 {}
T {M4 is a cascode replica on M5, whose gate on VBC holds NODE at the units' drain voltage} -260 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([kavit_size unit_w])"
L="tcleval([kavit_size unit_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=COPY}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2
W="tcleval([kavit_size mirror_pfet_w])"
L="tcleval([kavit_size mirror_pfet_l])"
nf="tcleval([kavit_size mirror_pfet_nf])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=COPY}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=COPY}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3
W="tcleval([kavit_size mirror_pfet_w])"
L="tcleval([kavit_size mirror_pfet_l])"
nf="tcleval([kavit_size mirror_pfet_nf])"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 320 -170 0 1 {name=l10 lab=VBC}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=COPY}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4
W="tcleval([kavit_size cas_w])"
L="tcleval([kavit_size cas_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VBC}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=VBC}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=NODE}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5
W="tcleval([kavit_size mirror_bottom_w])"
L="tcleval([kavit_size mirror_bottom_l])"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=NODE}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=VBC}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=VSS}
C {iopin.sym} -200 350 0 1 {name=p1 lab=VBN}
C {opin.sym} 600 350 0 0 {name=p2 lab=VBC}
C {iopin.sym} -200 400 0 1 {name=p3 lab=AVDD}
C {iopin.sym} -200 450 0 1 {name=p4 lab=VSS}
