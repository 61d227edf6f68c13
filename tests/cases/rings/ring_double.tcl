# ============================================================================
# ring_double.tcl  Two P guard rings side by side in one cell
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

rings::open guard_ring_p
rings::double 2.0
rings::write
