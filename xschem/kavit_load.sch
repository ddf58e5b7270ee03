v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W and L come from kavit/sizes.toml (proc kavit_size in xschem/xschemrc). R0 and R9 are the dummies, both ends on AVDD} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R0
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R1
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -30 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 160 30 0 0 {name=l5 lab=DUMPP}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=AVDD}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R3
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=AVDD}
C {lab_pin.sym} 480 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R4
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=DUMPN}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=AVDD}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=DUMPN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R6
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 960 30 0 0 {name=l20 lab=OUTN}
C {lab_pin.sym} 940 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=R7
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=AVDD}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 1100 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R8
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 1280 30 0 0 {name=l26 lab=DUMPP}
C {lab_pin.sym} 1260 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R9
W="tcleval([kavit_size load_w])"
L="tcleval([kavit_size load_l])"
model="tcleval(res_high_po_[string map [list . p] [format %.2f [kavit_size load_w]]])"
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=1 mult=@mult m=@mult"
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l28 lab=AVDD}
C {lab_pin.sym} 1440 30 0 0 {name=l29 lab=AVDD}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
C {iopin.sym} -200 150 0 1 {name=p1 lab=OUTP}
C {iopin.sym} -200 200 0 1 {name=p2 lab=OUTN}
C {iopin.sym} -200 250 0 1 {name=p3 lab=DUMPP}
C {iopin.sym} -200 300 0 1 {name=p4 lab=DUMPN}
C {iopin.sym} -200 350 0 1 {name=p5 lab=AVDD}
C {iopin.sym} -200 400 0 1 {name=p6 lab=VSS}
