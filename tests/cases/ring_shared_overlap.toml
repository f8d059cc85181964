# The second hole starts inside the first
[guard_ring]
type  = "deep_nwell"
holes = [[0.0, 0.0, 4.0, 4.0], [3.0, 1.0, 4.0, 4.0]]
