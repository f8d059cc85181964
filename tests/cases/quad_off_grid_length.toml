# Gate length off the 5 nm grid; the generator draws it on the grid, so the
# netlist and the layout disagree
[translinear_quad]
w             = 40.0
l             = 1.003
fingers       = 2
units         = 2
rows          = 2
dummy_fingers = 1
