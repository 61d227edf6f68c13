# ============================================================================
# nbulay_notch.tcl  N guard ring with a notch in its nBuLay
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open guard_ring_n] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2.0}]
rings::erase [expr {$x1 - 0.1}] [expr {$middle - 0.5}] \
             [expr {$x1 + ($x2 - $x1) / 4.0}] [expr {$middle + 0.5}] dnwell
rings::write
