# Cascodes without an input leg to serve
[trim_dac]
unit_w          = 1.0
unit_l          = 2.0
base            = 39
bits            = [1, 2, 4, 8]
dummies         = 6
order           = ["DB3BBB2BBB|BBB2BBB3BD",
                   "DB3B3BBB1B|01BBB3B3BD",
                   "DB3BBB2BBB|BBB2BBB3BD"]
switch_w        = 1.0
switch_l        = 0.8
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
unit_ring       = "nwell"
switch_ring     = "ptap"
