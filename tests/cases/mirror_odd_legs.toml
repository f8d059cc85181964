# Two legs of odd unit counts in one row, whose centroids cannot meet
[cascode_mirror]
unit_w          = 0.5
unit_l          = 8.0
unit_fingers    = 1
legs            = [["PI", 3], ["Q", 5]]
rows            = 1
dummies         = 1
cascode_w       = 40.0
cascode_l       = 2.0
cascode_fingers = 4
ring            = "nwell"
