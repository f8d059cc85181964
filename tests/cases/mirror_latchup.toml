# Six rows of 0.77 um units, a mirror ring 28.41 um high
[cascode_mirror]
unit_w          = 0.77
unit_l          = 8.0
unit_fingers    = 1
legs            = [["PI", 42]]
rows            = 6
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
