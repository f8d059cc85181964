[translinear_quad]
w = 200.0
l = 2.0
fingers = 10
units = 2 rows = 2
