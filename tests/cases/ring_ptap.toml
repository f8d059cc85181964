# -----------------------------------------------------------------------------
# ring_ptap.toml   P+ tap ring of an nfet on the substrate
# -----------------------------------------------------------------------------

[guard_ring]
type   = "ptap"
width  = 4.0
height = 4.0
