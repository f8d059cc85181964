# A leg that SPICE folds into VDD
[cascode_mirror]
unit_w          = 0.5
unit_l          = 8.0
unit_fingers    = 1
legs            = [["PI", 4], ["vdd", 4]]
rows            = 1
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
