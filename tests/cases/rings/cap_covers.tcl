# ============================================================================
# cap_covers.tcl  Unit capacitor over Metal1 and Metal3 covers
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# RING_LOWER renames the Metal1 shield, and RING_UPPER labels a Metal3
# plate over the whole cell. The Metal1 label is the only one that reaches
# the cell edge.
set lower [rings::setting RING_LOWER]
set upper [rings::setting RING_UPPER]
lassign [rings::open cap_unit] x1 y1 x2 y2
set edge [expr {($x2 - $x1) / 40.0}]
rings::relabel $lower [list $x1 $y1 $x2 $y2] \
    [list [expr {$x1 + $edge}] [expr {$y1 + $edge}] [expr {$x2 - $edge}] [expr {$y2 - $edge}]]

rings::box $x1 $y1 $x2 $y2
paint m3
set x [expr {($x1 + $x2) / 2.0}]
set y [expr {($y1 + $y2) / 2.0}]
rings::box $x $y $x $y
label $upper c m3
rings::write
