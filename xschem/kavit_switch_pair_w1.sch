v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc)} -260 -260 0 0 0.3 0.3 {}
T {each switch is two halves of 1 fingers on a diagonal of the quad, every finger one device of half a unit's width (mult), as the layout extracts} -260 -220 0 0 0.3 0.3 {}
N 20 -130 20 -30 {lab=DP}
N 20 30 20 130 {lab=CS}
N -80 0 -20 0 {lab=GP}
N 320 -130 320 -30 {lab=DN}
N 320 30 320 130 {lab=CS}
N 220 0 280 0 {lab=GN}
N 140 180 200 180 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="tcleval([expr \{[kavit_size switch_w_per_unit] / 2\}])"
L="tcleval([kavit_size switch_l])"
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W="tcleval([expr \{[kavit_size switch_w_per_unit] / 2\}])"
L="tcleval([kavit_size switch_l])"
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} 20 130 1 0 {name=p1 lab=CS}
C {iopin.sym} 20 -130 3 0 {name=p2 lab=DP}
C {iopin.sym} 320 -130 3 0 {name=p3 lab=DN}
C {ipin.sym} -80 0 0 0 {name=p4 lab=GP}
C {ipin.sym} 220 0 0 0 {name=p5 lab=GN}
C {iopin.sym} 140 180 2 0 {name=p6 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=p9 lab=CS}
C {lab_pin.sym} 200 180 0 1 {name=p10 lab=VSS}
