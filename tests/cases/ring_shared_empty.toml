[guard_ring]
type  = "deep_nwell"
holes = []
