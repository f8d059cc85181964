# Gate length off the 10 nm grid of Magic's generator, which draws 1.01 um,
# so the netlist and the layout would disagree
[translinear_quad]
l             = 1.005
finger_w      = 10.0
fingers_a     = 2
fingers_b     = 2
fingers_c     = 2
fingers_out   = 2
order         = ["A C C A", "OUT B B OUT"]
dummy_fingers = 1
