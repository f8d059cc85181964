# Two legs that SPICE folds into one net
[cascode_mirror]
unit_w          = 0.5
unit_l          = 8.0
unit_fingers    = 1
legs            = [["pi", 4], ["PI", 4]]
rows            = 1
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
