# The sample set with its third hole 5 nm nearer the second than the strip
# allows; the n+ tap of that strip would come 5 nm short of diff/tap.20
[guard_ring]
type  = "deep_nwell"
holes = [[0.0, 0.0, 4.0, 4.0], [7.95, 0.0, 6.0, 2.5], [17.895, 0.0, 3.0, 5.5]]
