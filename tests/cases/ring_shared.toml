# -----------------------------------------------------------------------------
# ring_shared.toml   Three p-well holes in one deep n-well, signed off in CI
# -----------------------------------------------------------------------------

# Holes of unequal sizes at the least strip, 3.95 um, with their bottoms aligned
[guard_ring]
type  = "deep_nwell"
holes = [
    [0.0,  0.0, 4.0, 4.0],
    [7.95, 0.0, 6.0, 2.5],
    [17.9, 0.0, 3.0, 5.5],
]
