# Holes and the single clear box together
[guard_ring]
type   = "deep_nwell"
width  = 4.0
height = 4.0
holes  = [[0.0, 0.0, 4.0, 4.0]]
