# The small DAC with its inverter nfet at the narrowest outline
[trim_dac]
unit_w      = 1.0
unit_l      = 2.0
base        = 40
bits        = [1, 2, 4, 8]
dummies     = 2
order       = ["DBB3BBBB3BBB3BBB3BB",
               "BB2B1BB2B0B2BB1B2BB",
               "BB3BBB3BBB3BBBB3BBD"]
switch_w    = 0.47
switch_l    = 0.8
unit_ring   = "nwell"
switch_ring = "ptap"
