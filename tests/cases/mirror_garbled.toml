[cascode_mirror]
unit_w = 0.5
unit_l = 8.0
legs = [["PI", 135]
rows = 1
