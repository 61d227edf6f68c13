# ============================================================================
# shield_missing.tcl  Unit capacitor with no shield under its MiM
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

lassign [rings::open cap_unit] x1 y1 x2 y2
set inset [expr {($x2 - $x1) / 10.0}]
rings::erase [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
             [expr {$x2 - $inset}] [expr {$y2 - $inset}] m1
rings::write
