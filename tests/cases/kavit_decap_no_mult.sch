v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L and mult are WIDTH, LENGTH and FINGERS of kavit/layout/decap.py} -260 -220 0 0 0.3 0.3 {}
T {In inversion at VBC the gate capacitance is the oxide's} -260 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=16.0
L=5.6
nf=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
C {iopin.sym} -200 150 0 1 {name=p1 lab=TOP}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
