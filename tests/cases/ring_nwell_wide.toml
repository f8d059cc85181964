# -----------------------------------------------------------------------------
# ring_nwell_wide.toml   N-well ring at the latch-up reach
# -----------------------------------------------------------------------------

# The width is the longest short side that LU.3 allows.
[guard_ring]
type   = "nwell"
width  = 28.36
height = 40.005
