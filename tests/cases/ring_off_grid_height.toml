# Width on the 5 nm grid, height off it; once written, it failed DRC x.1b
[guard_ring]
type   = "deep_nwell"
width  = 37.205
height = 21.129
