# The second hole's shorter side is 5 nm past the p+ tap's latch-up reach
[guard_ring]
type  = "deep_nwell"
holes = [[0.0, 0.0, 4.0, 4.0], [7.95, 0.0, 40.0, 28.365]]
