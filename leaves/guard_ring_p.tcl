# ============================================================================
# guard_ring_p.tcl  Painter of the N-tap guard rings around PMOS devices
# ============================================================================

source [file join [file dirname [info script]] guard_ring.tcl]

draw::begin guard_ring_p
ring::p 10.00 8.00
draw::save guard_ring_p

draw::begin guard_ring_p_wide
ring::p 40.00 16.00
draw::finish guard_ring_p_wide
