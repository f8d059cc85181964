[guard_ring]
type  = "deep_nwell"
holes = "0 0 4 4"
