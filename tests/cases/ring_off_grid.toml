# Off the 5 nm grid on both sides; once written, it failed DRC x.1b
[guard_ring]
type   = "deep_nwell"
width  = 4.598
height = 8.289
