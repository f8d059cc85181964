# Fingers of 27.42 um: the middle of every ring lies beyond the p+ tap's reach
[translinear_quad]
l             = 2.0
finger_w      = 27.42
fingers_a     = 10
fingers_b     = 10
fingers_c     = 10
fingers_out   = 10
order         = ["A C C A", "OUT B B OUT"]
dummy_fingers = 2
