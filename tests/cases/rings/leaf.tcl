# ============================================================================
# leaf.tcl  Built leaf named by RING_CELL, unchanged
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

rings::open [rings::setting RING_CELL]
rings::write
