# ============================================================================
# n_pair.tcl  Two N guard rings, one nBuLay notched per RING_ORDER
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set order [rings::setting RING_ORDER {notch_left notch_right}]
lassign [rings::open guard_ring_n] x1 y1 x2 y2
set gap   2.0
set shift [expr {$x2 - $x1 + $gap}]
rings::double $gap

set left   [expr {$order eq "notch_left" ? $x1 : $x1 + $shift}]
set middle [expr {($y1 + $y2) / 2.0}]
rings::erase [expr {$left - 0.1}] [expr {$middle - 0.5}] \
             [expr {$left + ($x2 - $x1) / 4.0}] [expr {$middle + 0.5}] dnwell
rings::write
