# ============================================================================
# ntap_deleted.tcl  N guard ring without its n-tap ring
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_n] x1 y1 x2 y2
rings::erase $x1 $y1 $x2 $y2 nsd,nsc
rings::write
