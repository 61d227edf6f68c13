# ============================================================================
# p_pair.tcl  Narrow and wide P guard rings on two nets
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# The narrow ring is labelled VDD and the wide ring VSS.
set order [rings::setting RING_ORDER {narrow_first wide_first}]
set gap   2.0
foreach cell {guard_ring_p guard_ring_p_wide} {
    rings::open $cell
}
if {$order eq "narrow_first"} {
    set cells {guard_ring_p guard_ring_p_wide}
} else {
    set cells {guard_ring_p_wide guard_ring_p}
}

load ring_parts -silent
set x 0
set boxes {}
foreach cell $cells {
    rings::box $x 0 $x 0
    getcell $cell
    lassign [rings::bounds] left bottom right top
    lappend boxes [list $x $bottom $right $top]
    set x [expr {$right + $gap}]
}
flatten ring_pair
load ring_pair

foreach cell $cells outline $boxes {
    rings::relabel [expr {$cell eq "guard_ring_p" ? "VDD" : "VSS"}] $outline
}
rings::write
