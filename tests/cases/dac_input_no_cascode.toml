# The block's set with its input leg and no cascodes
[trim_dac]
unit_w          = 0.5      # um, every unit pfet
unit_l          = 8.0
input           = 135      # units of the input leg
base            = 120
bits            = [1, 2, 4, 8, 16]
dummies         = 22
order           = ["DB4PPBBPPBBPPB|PPPBBPPBBPP4BD",    # rows from the top, split in two devices at |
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
switch_w        = 2.0      # um, inverter nfet
switch_l        = 1.0
unit_ring       = "nwell"
switch_ring     = "ptap"
