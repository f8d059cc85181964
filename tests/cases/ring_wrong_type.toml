[guard_ring]
type   = "p_tap"
width  = 4.0
height = 4.0
