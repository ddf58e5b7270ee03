v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L and nf come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc)} -260 -260 0 0 0.3 0.3 {}
N 20 -70 20 -30 {lab=X}
N -80 -100 -20 -100 {lab=VBC}
N -80 0 -20 0 {lab=VBN}
N 20 -180 20 -130 {lab=D}
N 20 30 20 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2
W="tcleval([kavit_size cas_w])"
L="tcleval([kavit_size cas_l])"
nf="tcleval([kavit_size cas_nf])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([kavit_size unit_w])"
L="tcleval([kavit_size unit_l])"
nf="tcleval([kavit_size unit_nf])"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=p1 lab=X}
C {lab_pin.sym} 20 -100 0 1 {name=p2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p3 lab=VSS}
C {iopin.sym} 20 -180 3 0 {name=p4 lab=D}
C {ipin.sym} -80 0 0 0 {name=p5 lab=VBN}
C {ipin.sym} -80 -100 0 0 {name=p6 lab=VBC}
C {iopin.sym} 20 80 1 0 {name=p7 lab=VSS}
