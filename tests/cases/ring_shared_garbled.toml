# The second hole lacks its height
[guard_ring]
type  = "deep_nwell"
holes = [[0.0, 0.0, 4.0, 4.0], [7.95, 0.0, 6.0]]
