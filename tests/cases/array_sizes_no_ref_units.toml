unit_w = 3.8
unit_l = 2.5
unit_nf = 1
cas_w = 1.695
cas_l = 0.35
cas_nf = 1
