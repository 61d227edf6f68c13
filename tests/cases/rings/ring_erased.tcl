# ============================================================================
# ring_erased.tcl  P guard ring with all its paint erased
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_p] x1 y1 x2 y2
rings::erase $x1 $y1 $x2 $y2
rings::write
