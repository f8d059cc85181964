# The block's output array with the input cascode's drain on its own port M,
# so that a follower can drive G from the diode node. The values are those of
# params/trim_dac.toml, which ensemble_loops.muldiv.schematic writes, with
# buffered added.
[trim_dac]
unit_w          = 0.5
unit_l          = 8.0
input           = 135
base            = 120
bits            = [1, 2, 4, 8, 16]
dummies         = 22
order           = ["DB4PPBBPPBBPPB|PPPBBPPBBPP4BD",
                   "DPPBB3BPPBBPPP|BPPBBPPB3BBPPD",
                   "DB4PPBBB2PPPPB|PPPBB2BPPPP4BD",
                   "DB4BBPPBBPPPPP|BBBPPBBPPPP4BD",
                   "DB4BB3BPPBBPPB|PBBPPBBB3PP4BD",
                   "DPPBBPPBBPP1B0|PB1PPBBPPBBPPD",
                   "DB4PP3BBBPPBBP|BPPBBPPB3BB4BD",
                   "DB4PPPPBBPPBBB|PPPPPBBPPBB4BD",
                   "DB4PPPPB2BBPPP|BPPPP2BBBPP4BD",
                   "DPPBB3BPPBBPPB|PPPBBPPB3BBPPD",
                   "DB4PPBBPPBBPPP|BPPBBPPBBPP4BD"]
switch_w        = 2.0
switch_l        = 1.0
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
buffered        = true
unit_ring       = "nwell"
switch_ring     = "ptap"
