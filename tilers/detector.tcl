# ============================================================================
# detector.tcl  Tiler of the N-stage envelope detector
# ============================================================================

# One row of abutted rectifier stages. Stage k's OUT is the next stage's IN,
# the first IN is the ladder's foot VREF and the last OUT is VED. The
# coupling capacitors alternate between RF_IN and VSS so that VED itself is
# coupled to VSS, which needs an even stage count. Each bottom plate rises
# on Metal5 to its bus above the row: RF_IN on Metal5, VSS on Metal4, which
# drops to the row's ground rail at the right end.
#
# The diodes sit in the substrate beside the row's tie, so the tiler leaves
# no isolated well and the block's ring is added around the whole tile.

source [file join [file dirname [info script]] tile.tcl]
set tile::generator "the detector tiler (tilers/detector.tcl)"

namespace eval detector {
    namespace path ::tcl::mathop

    # stage outline and its pieces, in the stage's own um
    variable pitch 8.70
    variable track {4.00 4.20}
    variable rail  {0.00 0.30}
    variable plate {3.19 8.49 0.30 5.60}

    # risers and buses above the row; Via4 stays 0.81 um from the MiM,
    # whose top edge is at 5.00
    variable riser    {5.34 6.34}
    variable vss_bus  {6.30 7.10}
    variable rf_bus   {7.70 8.70}
    variable via4_x   {5.59 6.09}
    variable end_w    2.00
}

# ----------------------------------------------------------------- wiring ---
# Plate of the stage at x up to the VSS bus, with two Via4 onto it
proc detector::to_vss {x} {
    variable riser
    variable plate
    variable vss_bus
    variable via4_x
    lassign $riser u1 u2
    lassign $vss_bus low high
    set top [lindex $plate 3]
    draw::paint m5 [+ $x $u1] [- $top 0.30] [+ $x $u2] $high
    set y [/ [+ $low $high] 2.0]
    foreach u $via4_x {
        tile::via via4 [+ $x $u] $y
    }
}

# Plate of the stage at x up to the RF_IN bus, over the VSS bus
proc detector::to_rf {x} {
    variable riser
    variable plate
    variable rf_bus
    lassign $riser u1 u2
    set top [lindex $plate 3]
    draw::paint m5 [+ $x $u1] [- $top 0.30] [+ $x $u2] [lindex $rf_bus 1]
}

# VSS bus down to the ground rail, right of the last stage
proc detector::bus_to_rail {x} {
    variable vss_bus
    variable rail
    variable end_w
    lassign $vss_bus low high
    set y [/ [+ $low $high] 2.0]
    set cx [+ $x 1.20]
    draw::paint m1 $x [lindex $rail 0] [+ $x $end_w] [lindex $rail 1]
    draw::paint m1 [- $cx 0.40] [lindex $rail 0] [+ $cx 0.40] $high
    foreach {via metal} {via1 m2 via2 m3 via3 m4} {
        tile::via $via $cx $y
        draw::paint $metal [- $cx 0.20] [- $y 0.20] [+ $cx 0.20] [+ $y 0.20]
    }
}

# -------------------------------------------------------------- detector ---
proc detector::tile {cell stages} {
    variable pitch
    variable track
    variable rail
    variable riser
    variable vss_bus
    variable rf_bus
    variable end_w
    tile::whole stages $stages
    if {$stages % 2} {
        error "stages must be even, so that VED is coupled to VSS, not $stages"
    }
    tile::begin $cell

    set previous VREF
    for {set index 1} {$index <= $stages} {incr index} {
        set x    [expr {($index - 1) * $pitch}]
        set next [expr {$index == $stages ? "VED" : "N$index"}]
        if {($stages - $index) % 2} {
            tile::place rectifier_stage $x 0 0 XS$index [list $previous $next RF_IN VSS]
            to_rf $x
        } else {
            tile::place rectifier_stage $x 0 0 XS$index [list $previous $next VSS VSS]
            to_vss $x
        }
        set previous $next
    }

    # buses, the end column and the VED track over it
    set row_end [* $stages $pitch]
    set width   [+ $row_end $end_w]
    draw::paint m4 [lindex $riser 0] [lindex $vss_bus 0] [+ $row_end 1.60] [lindex $vss_bus 1]
    draw::paint m5 0 [lindex $rf_bus 0] $width [lindex $rf_bus 1]
    bus_to_rail $row_end
    lassign $track low high
    draw::paint m2 [- $row_end 0.20] $low $width $high

    draw::port RF_IN m5 0 [lindex $rf_bus 0] 1.00 [lindex $rf_bus 1]
    draw::port VED   m2 [- $width 0.20] $low $width $high
    draw::port VREF  m2 0 $low 0.20 $high
    draw::port VSS   m1 0 [lindex $rail 0] $width [lindex $rail 1] ground

    tile::write_netlist $cell "$stages-stage envelope detector" {RF_IN VED VREF VSS}
    draw::save $cell
}

tile::run detector
