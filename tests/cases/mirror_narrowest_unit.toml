# Unit fingers at the narrowest pfet outline
[cascode_mirror]
unit_w          = 0.48
unit_l          = 3.69
unit_fingers    = 1
legs            = [["PI", 4]]
rows            = 1
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
