# ============================================================================
# cap_pair.tcl  Two unit capacitors, one shield cut out per RING_ORDER
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::pair cap_unit {bare_left bare_right}] left x1 y1 x2 y2
set inset [expr {($x2 - $x1) / 10.0}]
rings::erase [expr {$left + $inset}] [expr {$y1 + $inset}] \
             [expr {$left + $x2 - $x1 - $inset}] [expr {$y2 - $inset}] m1
rings::write
