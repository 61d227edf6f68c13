# ============================================================================
# ntap_uncontacted.tcl  N guard ring with an uncontacted n-tap ring
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_n] x1 y1 x2 y2
rings::erase $x1 $y1 $x2 $y2 nsc
rings::write
