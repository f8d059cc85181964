# Unequal devices with W_A W_B = W_C W_OUT: 240 um x 240 um = 320 um x 180 um
[translinear_quad]
l             = 2.0
finger_w      = 10.0
fingers_a     = 12
fingers_b     = 12
fingers_c     = 16
fingers_out   = 9
order         = ["A C C A", "OUT B B OUT"]
dummy_fingers = 2
