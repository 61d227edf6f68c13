# ============================================================================
# vcdl_pair.tcl  Tiler of the interleaved VCDL1/VCDL2 pair with its offset
# ============================================================================

# One row: a dummy, N pairs (ABAB, each pair one VCDL1 and one VCDL2
# stage), the offset VCDL of path 1, and a dummy. Both lines start at
# LAUNCH. Path 1 is VCDL1 and then the offset stages on track A, which all
# starve from the VCDL1 bias VB1; path 2 is VCDL2 on track B, carried over
# the offset stages to the right edge, so that END1 and END2 leave side by
# side. The VCDL1 branch (tuned by VED) and the VCDL2 branch (tuned by
# VCAL) sit back to back below the middle of the row, their ground pads
# joined; both fixed stacks are off.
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
    set bw    $tile::branch_w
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
    lassign [tile::row $entries] xs width
    set pairs [lrange $xs 1 $stages]
    set pairs_end [+ $pitch [* 2 $pitch $stages]]

    # branches back to back below the middle of the row, their substrate
    # ties 0.3 um apart (contact space), moved right until the VB2 tie lands
    # at least 1 um from every VB2 via of a stage
    set space 0.30
    set bx [draw::snap [/ [- $width [* 2 $bw] $space] 2.0]]
    while {[tile::clearance [+ $bx $bw $space [- $bw 22.03]] $pairs $pitch] < 1.0} {
        set bx [+ $bx 0.5]
    }
    set bx2 [+ $bx $bw $space]
    tile::place vcdl_branch $bx  0 0 XB1 {VED VDD VB1 VDD VSS}
    tile::place vcdl_branch $bx2 0 1 XB2 {VCAL VDD VB2 VDD VSS}
    foreach {x mirror rail} [list $bx 0 vb1 $bx2 1 vb2] {
        tile::branch_supply $x $mirror
        tile::branch_bias   $x $mirror $rail
        tile::fixed_off     $x $mirror
    }

    # the two ground pads are closer than the Metal1 space: one plate
    lassign $tile::vss_pad u1 u2 bottom top
    draw::paint m1 [+ $bx $u1] $bottom [+ $bx2 [- $bw $u1]] [+ [tile::row_y] 0.30]

    # tracks over the dummies and, for path 2, over the offset stages;
    # LAUNCH joins tracks A and B in Metal3 over the left dummy
    tile::track $stage::track_a 0 [+ $pitch 0.20]
    tile::track $stage::track_b 0 [+ $pitch 0.20]
    tile::track $stage::track_a [- $width $pitch 0.20] $width
    tile::track $stage::track_b [- $pairs_end 0.20] $width
    set row [tile::row_y]
    set ya [+ $row [/ [+ {*}$stage::track_a] 2.0]]
    set yb [+ $row [/ [+ {*}$stage::track_b] 2.0]]
    tile::via via2 1.15 $ya
    tile::via via2 1.15 $yb
    draw::paint m3 1.00 [- $ya 0.15] 1.30 [+ $yb 0.15]

    tile::track_port LAUNCH $stage::track_a 0 0.20
    tile::track_port END1   $stage::track_a [- $width 0.20] $width
    tile::track_port END2   $stage::track_b [- $width 0.20] $width
    tile::branch_port VED  $bx  0 $tile::vt_strip
    tile::branch_port VCAL $bx2 1 $tile::vt_strip
    tile::rail_ports $width

    tile::write_netlist $cell \
        "VCDL1/VCDL2 pair of $stages stages with $offset offset stages ($offset_leaf)" \
        {LAUNCH END1 END2 VED VCAL VDD VSS}
    draw::save $cell
}

tile::run vcdl_pair
