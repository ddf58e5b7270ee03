switch_w_per_unit = = 1.0
switch_l = 0.15
