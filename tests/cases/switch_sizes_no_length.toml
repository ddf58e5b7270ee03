switch_w_per_unit = 1.0
unit_w = 3.8
