# ============================================================================
# n_pair.tcl  Two N guard rings, one nBuLay notched per RING_ORDER
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::pair guard_ring_n {notch_left notch_right}] left x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2.0}]
rings::erase [expr {$left - 0.1}] [expr {$middle - 0.5}] \
             [expr {$left + ($x2 - $x1) / 4.0}] [expr {$middle + 0.5}] dnwell
rings::write
