# ============================================================================
# label_apart.tcl  P guard ring labelled VDD on separate metal
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_p] x1 y1 x2 y2
rings::box $x1 $y1 $x2 $y2
erase labels
rings::box [expr {$x2 + 1.0}] $y1 [expr {$x2 + 2.0}] [expr {$y1 + 1.0}]
paint m1
label VDD c m1
rings::write
