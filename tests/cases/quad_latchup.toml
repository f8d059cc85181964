# Fingers of 27.5 um, twelve to a unit: the unit's centre lies beyond the
# p+ tap's reach; once written, it failed DRC LU.2.1
[translinear_quad]
w             = 660.0
l             = 2.0
fingers       = 12
units         = 2
rows          = 2
dummy_fingers = 1
