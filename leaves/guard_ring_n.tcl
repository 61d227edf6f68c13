# ============================================================================
# guard_ring_n.tcl  Painter of the P-tap guard rings around isolated NMOS
# ============================================================================

source [file join [file dirname [info script]] guard_ring.tcl]

draw::begin guard_ring_n
ring::n 14.00 12.00
draw::save guard_ring_n

draw::begin guard_ring_n_wide
ring::n 40.00 20.00
draw::finish guard_ring_n_wide
