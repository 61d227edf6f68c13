# ============================================================================
# abutment_row.tcl  Row of dummy, two pairs and dummy, abutted
# ============================================================================

namespace eval stage {
    variable library 1
}
source leaves/dstage_pair.tcl

draw::begin abutment_row
draw::magic path build/mag

set pitch $stage::pitch
set x     0
foreach cell {dstage_dummy dstage_pair dstage_pair dstage_dummy} {
    draw::box $x 0 $x 0
    draw::magic getcell $cell
    set x [expr {$x + ($cell eq "dstage_pair" ? 2 * $pitch : $pitch)}]
}
set end    $x
set first  $pitch
set last   [expr {5 * $pitch}]

lassign $stage::track_a a_low a_high
lassign $stage::track_b b_low b_high
draw::port A_IN  m2 $first                $a_low [expr {$first + 0.2}] $a_high
draw::port B_IN  m2 $first                $b_low [expr {$first + 0.2}] $b_high
draw::port A_OUT m2 [expr {$last - 0.2}]  $a_low $last                 $a_high
draw::port B_OUT m2 [expr {$last - 0.2}]  $b_low $last                 $b_high
stage::rail_ports $end

draw::finish abutment_row
