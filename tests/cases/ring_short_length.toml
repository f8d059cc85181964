[guard_ring]
type   = "deep_nwell"
width  = 1.995
height = 4.0
