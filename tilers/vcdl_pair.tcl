# ============================================================================
# vcdl_pair.tcl  Tiler of the interleaved VCDL1/VCDL2 pair with its offset
# ============================================================================

# One row: a dummy, N pairs (ABAB, each pair one VCDL1 and one VCDL2
# stage), the offset VCDL of path 1, and a dummy. Both lines start at
# LAUNCH. Path 1 is VCDL1 and then the offset stages on track A, which all
# starve from the VCDL1 bias VB1; path 2 is VCDL2 on track B, carried over
# the offset stages to the right edge, so that END1 and END2 leave side by
# side. The VCDL1 branch (tuned by VED) and the VCDL2 branch (tuned by
# VCAL) sit face to face below the middle of the row, their n-wells
# abutting.
#
# Parameters: stages N, offset stages, and the offset stage's leaf:
# dstage_offset (a 1.5 um starving device, about 4/3 of a plain slow edge)
# unless dstage_single is named.

namespace eval tile {
    variable library 1
}
source [file join [file dirname [info script]] vcdl.tcl]

namespace eval vcdl_pair {
    namespace path ::tcl::mathop
}

proc vcdl_pair::tile {cell stages offset {offset_leaf dstage_offset}} {
    tile::whole stages $stages
    tile::whole "offset stages" $offset
    if {$offset_leaf ni {dstage_offset dstage_single}} {
        error "the offset stage is dstage_offset or dstage_single, not '$offset_leaf'"
    }
    set pitch $stage::pitch
    set bw    [tile::branch ved_branch width]
    tile::begin $cell

    # row
    set entries [list [list dstage_dummy XDL {VB1 VB2 VDD VSS}]]
    set a LAUNCH
    set b LAUNCH
    for {set index 1} {$index <= $stages} {incr index} {
        set a_next A$index
        set b_next [expr {$index == $stages ? "END2" : "B$index"}]
        lappend entries [list dstage_pair XP$index [list $a $a_next $b $b_next VB1 VB2 VDD VSS]]
        set a $a_next
        set b $b_next
    }
    for {set index 1} {$index <= $offset} {incr index} {
        set a_next [expr {$index == $offset ? "END1" : "O$index"}]
        lappend entries [list $offset_leaf XO$index [list $a $a_next VB1 VB2 VDD VSS]]
        set a $a_next
    }
    lappend entries [list dstage_dummy XDR {VB1 VB2 VDD VSS}]

    # pairs and row width from the row's left edge
    set pairs {}
    for {set index 0} {$index < $stages} {incr index} {
        lappend pairs [+ $pitch [* 2 $pitch $index]]
    }
    set pairs_end [+ $pitch [* 2 $pitch $stages]]
    set width     [+ $pairs_end [* $pitch [+ $offset 1]]]

    # branches face to face below the middle of the row, moved right until
    # the VB2 tie lands at least 1 um from every VB2 via of a stage
    set middle [draw::snap [/ $width 2.0]]
    while {[tile::clearance [tile::bias_x vcal_branch $middle 0] $pairs $pitch] < 1.0} {
        set middle [+ $middle 0.5]
    }

    # Move the row right where the branches reach past its left end, so
    # that the tile starts at x 0.
    set left   [draw::snap [expr {max(0, $bw - $middle)}]]
    set middle [+ $left $middle]
    tile::under {ved_branch vcal_branch}
    set right  [lindex [tile::row $entries $left] 1]

    set ved_x  [- $middle $bw]
    set vcal_x $middle
    tile::place ved_branch  $ved_x  0 1 XB1 {VED VB1 VDD VSS}
    tile::place vcal_branch $vcal_x 0 0 XB2 {VCAL VB2 VDD VSS}
    tile::branch_supply ved_branch  $ved_x  1
    tile::branch_supply vcal_branch $vcal_x 0
    tile::branch_bias   ved_branch  $ved_x  1 vb1
    tile::branch_bias   vcal_branch $vcal_x 0 vb2

    # tracks over the dummies and, for path 2, over the offset stages;
    # LAUNCH joins tracks A and B in Metal3 over the left dummy
    tile::track $stage::track_a $left [+ $left $pitch 0.20]
    tile::track $stage::track_b $left [+ $left $pitch 0.20]
    tile::track $stage::track_a [- $right $pitch 0.20] $right
    tile::track $stage::track_b [+ $left $pairs_end -0.20] $right
    set row [tile::row_y]
    set ya [+ $row [/ [+ {*}$stage::track_a] 2.0]]
    set yb [+ $row [/ [+ {*}$stage::track_b] 2.0]]
    tile::via via2 [+ $left 1.15] $ya
    tile::via via2 [+ $left 1.15] $yb
    draw::paint m3 [+ $left 1.00] [- $ya 0.15] [+ $left 1.30] [+ $yb 0.15]

    tile::track_port LAUNCH $stage::track_a $left [+ $left 0.20]
    tile::track_port END1   $stage::track_a [- $right 0.20] $right
    tile::track_port END2   $stage::track_b [- $right 0.20] $right
    tile::branch_port VED  ved_branch  $ved_x  1 VT
    tile::branch_port VCAL vcal_branch $vcal_x 0 VCAL
    tile::rail_ports $left $right

    tile::write_netlist $cell \
        "VCDL1/VCDL2 pair of $stages stages with $offset offset stages ($offset_leaf)" \
        {LAUNCH END1 END2 VED VCAL VDD VSS}
    draw::save $cell
}

tile::run vcdl_pair
