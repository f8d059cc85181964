# A key that the primitive does not know
[trim_dac]
unit_w      = 0.5
unit_l      = 8.0
base        = 120
bits        = [1, 2, 4, 8, 16]
dummies     = 2
order       = ["DBB4BB3BB4BBBBB4BB3BB4BBBBB4BB3BB4BBBBB4BB3BB4BBBBB",
               "BBBBBB2BBBBB1BBBBBB2BBBBB0BBBBB2BBBBBB1BBBBB2BBBBBB",
               "BBBBB4BB3BB4BBBBB4BB3BB4BBBBB4BB3BB4BBBBB4BB3BB4BBD"]
switch_w    = 2.0
switch_l    = 1.0
unit_ring   = "nwell"
switch_ring = "ptap"
unit_pitch  = 8.29
