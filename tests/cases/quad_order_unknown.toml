# A device the quad does not have
[translinear_quad]
l             = 2.0
finger_w      = 10.0
fingers_a     = 10
fingers_b     = 10
fingers_c     = 10
fingers_out   = 10
order         = ["A C C A", "OUT B B D"]
dummy_fingers = 2
