# The block's output array with a base leg of 100 units, whose 266 units pad the
# block's 11 rows with extra dummies at the row ends. The values were written by
# ensemble_loops.muldiv.design.array_params(replace(Design(), base=100)).
[trim_dac]
unit_w          = 0.5
unit_l          = 8.0
input           = 135
base            = 100
bits            = [1, 2, 4, 8, 16]
dummies         = 42
order           = ["DDDB4PPBBPPPPB|PPPBBPPPP4BBBD",
                   "DDDBBB3PPPPBBP|BPPPPBB3BPPPPD",
                   "DDDB4PPPP2BBBB|PBBB2PPPP4BBBD",
                   "DDDB4PPPPBBPPP|BPPPPBBPP4BPPD",
                   "DDDB4B3PPBBPPB|PBBPPPP3B4BPPD",
                   "DPPBBPPPPBB1B0|PB1BBPPPPBBPPD",
                   "DPPB4B3PPPPBBP|BPPBBPP3B4BDDD",
                   "DPPB4PPBBPPPPB|PPPBBPPPP4BDDD",
                   "DBBB4PPPP2BBBP|BBBB2PPPP4BDDD",
                   "DPPPPB3BBPPPPB|PBBPPPP3BBBDDD",
                   "DBBB4PPPPBBPPP|BPPPPBBPP4BDDD"]
switch_w        = 2.0
switch_l        = 1.0
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
unit_ring       = "nwell"
switch_ring     = "ptap"
