# On the grid, but the centred device lies beyond the p+ tap's reach; once
# written, it failed DRC LU.2.1
[guard_ring]
type   = "deep_nwell"
width  = 128.56
height = 30.865
