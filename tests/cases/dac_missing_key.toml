# No switch length
[trim_dac]
unit_w      = 0.5
unit_l      = 8.0
base        = 120
bits        = [1, 2, 4, 8, 16]
dummies     = 2
order       = ["DBBBBBBB1BBBBBBBB",
               "BBBB2BBBBBBB2BBBB",
               "BB3BBB3BBB3BBB3BB",
               "B4B4B4B4B4B4B4B4B",
               "BBBBBBBB0BBBBBBBB",
               "B4B4B4B4B4B4B4B4B",
               "BB3BBB3BBB3BBB3BB",
               "BBBB2BBBBBBB2BBBB",
               "BBBBBBBB1BBBBBBBD"]
switch_w    = 2.0
unit_ring   = "nwell"
switch_ring = "ptap"
