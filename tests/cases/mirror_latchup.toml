# Twelve rows of 0.78 um units, a mirror ring 28.38 um high
[cascode_mirror]
unit_w          = 0.78
unit_l          = 8.0
unit_fingers    = 1
legs            = [["PI", 48]]
rows            = 12
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
