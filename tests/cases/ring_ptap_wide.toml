# -----------------------------------------------------------------------------
# ring_ptap_wide.toml   P+ tap ring at the latch-up reach
# -----------------------------------------------------------------------------

# The height is the longest short side that LU.2 allows.
[guard_ring]
type   = "ptap"
width  = 40.005
height = 28.36
