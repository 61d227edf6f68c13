# ============================================================================
# label_up.tcl  P guard ring labelled on Metal2 above its Metal1
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# RING_VIA is yes for a Via1 between the Metal2 pad and the ring's Metal1,
# or no for the pad alone.
set via [rings::setting RING_VIA {yes no}]
rings::open guard_ring_p
findlabel VDD
lassign [box values] left bottom right top
erase labels

set x [expr {($left + $right) / 2.0}]
set y [expr {($bottom + $top) / 2.0}]
rings::box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
paint m2
if {$via eq "yes"} {
    rings::box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via1
}
rings::box $x $y $x $y
label VDD c m2
rings::write
