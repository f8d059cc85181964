# -----------------------------------------------------------------------------
# ring_wide.toml   Deep n-well ring off the block's size, signed off in CI
# -----------------------------------------------------------------------------

# Both sides are odd multiples of the grid, so centring the occupant
# falls between grid points and must be snapped.
[guard_ring]
type   = "deep_nwell"
width  = 37.205
height = 21.125
