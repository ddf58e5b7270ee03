unit_w = 2.9
unit_l = 2.5
cas_w = 1.09
cas_l = 0.25
ref_units = 1
unit_current_ua = 15.873
tt_vbc_v = 1.26983
tt_node_v = 0.3401
ss_vbc_v = 1.35768
ss_node_v = 0.391377
ff_vbc_v = 1.18495
ff_node_v = 0.279118
