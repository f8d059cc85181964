# The block's leg and cascodes in one row, as the base of the unit tests
[cascode_mirror]
unit_w          = 0.5
unit_l          = 8.0
unit_fingers    = 1
legs            = [["PI", 135]]
rows            = 1
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
