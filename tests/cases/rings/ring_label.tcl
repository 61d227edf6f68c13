# ============================================================================
# ring_label.tcl  P guard ring labelled VSS instead of VDD
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_p] x1 y1 x2 y2
rings::relabel VSS [list $x1 $y1 $x2 $y2]
rings::write
