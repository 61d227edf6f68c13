# ============================================================================
# ring_short.tcl  P guard ring labelled both VDD and VSS
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

rings::open guard_ring_p
findlabel VDD
lassign [box values] left bottom right top
set x [expr {$left + ($right - $left) / 4.0}]
set y [expr {($bottom + $top) / 2.0}]
rings::box $x $y $x $y
label VSS c m1
rings::write
