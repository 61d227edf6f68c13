# ============================================================================
# cap_pair.tcl  Two unit capacitors, one shield cut out per RING_ORDER
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set order [rings::setting RING_ORDER {bare_left bare_right}]
lassign [rings::open cap_unit] x1 y1 x2 y2
set gap   2.0
set shift [expr {$x2 - $x1 + $gap}]
rings::double $gap

set left  [expr {$order eq "bare_left" ? $x1 : $x1 + $shift}]
set inset [expr {($x2 - $x1) / 10.0}]
rings::erase [expr {$left + $inset}] [expr {$y1 + $inset}] \
             [expr {$left + $x2 - $x1 - $inset}] [expr {$y2 - $inset}] m1
rings::write
