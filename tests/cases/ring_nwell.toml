# -----------------------------------------------------------------------------
# ring_nwell.toml   N-well ring with n+ tap around a pfet
# -----------------------------------------------------------------------------

[guard_ring]
type   = "nwell"
width  = 4.0
height = 4.0
