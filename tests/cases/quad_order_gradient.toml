# Cancels at equal devices only: C has one finger more, which leaves 1.145 um in x
[translinear_quad]
l             = 2.0
finger_w      = 10.0
fingers_a     = 10
fingers_b     = 10
fingers_c     = 11
fingers_out   = 10
order         = ["A C OUT B", "OUT B A C"]
dummy_fingers = 2
