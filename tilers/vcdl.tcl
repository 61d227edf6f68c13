# ============================================================================
# vcdl.tcl  Tiler of the N-stage VCDL, and the procedures of the VCDL tilers
# ============================================================================

# A VCDL tile is one row of delay-stage leaves between two end dummies, with
# the tuning branches below the row. The row's rails run through every leaf
# by abutment; the tiler draws the ties from each branch up to the row, the
# tracks over the end dummies and the ports, and writes the layout to
# build/mag/CELL.mag and the netlist to build/tiles/CELL.spice from the same
# list of placements.
#
# Run in Magic with TILE set to the cell's name and TILE_ARGS to the
# tiler's parameters; vcdl_pair.tcl sources this file for its procedures.

namespace eval stage {
    variable library 1
}
source [file join [file dirname [info script]] .. leaves dstage_pair.tcl]
source [file join [file dirname [info script]] tile.tcl]

namespace eval tile {
    namespace path ::tcl::mathop

    # Tuning branches, in each branch's own um: width, top edge, top of the
    # n-well, the VB via {left right y}, the ground pad {left right top} and
    # the supply landing {left bottom}
    variable branches {
        vcdl_branch {27.53 2.81 2.81 {21.88 22.18 1.37} {26.79 27.46 2.35} {1.00 2.34}}
        ved_branch  {48.72 4.70 2.45 {14.25 14.55 1.98} {47.93 48.70 4.70} {2.00 0.31}}
        vcal_branch {48.72 4.70 2.45 {14.25 14.55 1.98} {47.93 48.70 4.70} {2.00 0.31}}
    }

    # gate strips of each branch, {left right bottom top}
    variable strips {
        vcdl_branch {VT {5.99 16.48 1.93 2.09} VFIX {5.99 16.48 0.65 0.81}}
        ved_branch  {VT {2.755 10.855 2.215 2.375}}
        vcal_branch {VCAL {13.49 13.75 1.13 1.50}}
    }

    # clearance between the branches' n-well and the row's substrate tie
    variable gap 1.00

    # bottom of the row, set by tile::under
    variable bottom 0
}

set tile::generator "the VCDL tilers (tilers/vcdl.tcl)"

# Field FIELD of a branch in tile::branches: width, top, well, vb, vss or
# vdd
proc tile::branch {leaf field} {
    variable branches
    set index [lsearch -exact {width top well vb vss vdd} $field]
    return [lindex [dict get $branches $leaf] $index]
}

# The row sits no lower than the top edge of the branches below it, and at
# least one gap above their n-well. The tuning branches of the pair are
# drawn so that the row's ground rail may abut their top edge.
proc tile::under {leaves} {
    variable gap
    variable bottom 0
    foreach leaf $leaves {
        set bottom [expr {max($bottom, [branch $leaf top], [branch $leaf well] + $gap)}]
    }
}

# Row bottom, above the branches
proc tile::row_y {} {
    variable bottom
    return $bottom
}

# Place the leaves of a row from its left edge x; each entry is {leaf name
# nets}. Returns the x of every leaf and the row's right edge.
proc tile::row {entries {x 0}} {
    set y  [row_y]
    set xs {}
    foreach entry $entries {
        lassign $entry leaf name nets
        place $leaf $x $y 0 $name $nets
        lappend xs $x
        set x [+ $x [leaf_width $leaf]]
    }
    return [list $xs $x]
}

proc tile::leaf_width {leaf} {
    set pitch $stage::pitch
    switch -- $leaf {
        dstage_pair                 { return [* 2 $pitch] }
        dstage_dummy - dstage_single - dstage_offset { return $pitch }
        default { error "no width known for leaf $leaf" }
    }
}

# A branch-local span {u1 u2} in the tile's x, for a branch at bx
proc tile::span {leaf bx mirror u1 u2} {
    set width [branch $leaf width]
    if {$mirror} {
        return [list [+ $bx [- $width $u2]] [+ $bx [- $width $u1]]]
    }
    return [list [+ $bx $u1] [+ $bx $u2]]
}

# ----------------------------------------------------------------- wiring ---
# Supply and ground of a branch at bx to the row's rails: ground by Metal1
# straight up from the branch's ground pad, supply by Metal3 from the
# branch's supply strip to the row's supply rail.
proc tile::branch_supply {leaf bx mirror} {
    set row [row_y]
    lassign [branch $leaf vss] u1 u2 top
    lassign [span $leaf $bx $mirror $u1 $u2] x1 x2
    draw::paint m1 $x1 $top $x2 [+ $row [stage::high $stage::vss]]

    # supply: a Metal1 pad on the strip, via1, Metal2, via2, Metal3 up to
    # the rail, and the same stack down onto the rail
    lassign [branch $leaf vdd] u1 bottom
    lassign [span $leaf $bx $mirror $u1 [+ $u1 0.30]] x1 x2
    set x [/ [+ $x1 $x2] 2.0]
    draw::paint m1 $x1 $bottom $x2 [+ $bottom 0.40]
    draw::paint m2 $x1 $bottom $x2 [+ $bottom 0.66]
    via via1 $x [+ $bottom 0.15]
    via via2 $x [+ $bottom 0.51]
    lassign $stage::vdd low high
    set middle [+ $row [/ [+ $low $high] 2.0]]
    draw::paint m3 $x1 [+ $bottom 0.36] $x2 [+ $middle 0.15]
    draw::paint m2 [- $x1 0.40] [- $middle 0.12] $x2 [+ $middle 0.12]
    via via2 $x $middle
    via via1 [- $x 0.35] $middle
}

# Bias of a branch at bx to the row's rail: VB1 is the lowest Metal2 rail
# and is met by Metal2 straight up; VB2 lies above the VB1 rail and its
# ground shield, so it is met by Metal3 and a via2 onto the rail.
proc tile::branch_bias {leaf bx mirror rail} {
    set row [row_y]
    lassign [branch $leaf vb] u1 u2 y
    lassign [span $leaf $bx $mirror $u1 $u2] x1 x2
    set x [/ [+ $x1 $x2] 2.0]
    via via1 $x $y
    if {$rail eq "vb1"} {
        draw::paint m2 $x1 [- $y 0.15] $x2 [+ $row [stage::high $stage::vb1]]
    } else {
        lassign $stage::vb2 low high
        set middle [+ $row [/ [+ $low $high] 2.0]]
        draw::paint m2 $x1 [- $y 0.15] $x2 [+ $y 0.55]
        via via2 $x [+ $y 0.40]
        draw::paint m3 $x1 [+ $y 0.25] $x2 [+ $middle 0.15]
        via via2 $x $middle
    }
}

# The x of a branch's VB via, for a branch at bx
proc tile::bias_x {leaf bx mirror} {
    lassign [branch $leaf vb] u1 u2
    return [/ [+ {*}[span $leaf $bx $mirror $u1 $u2]] 2.0]
}

# A port on the gate strip STRIP of the branch at bx
proc tile::branch_port {name leaf bx mirror strip} {
    variable strips
    lassign [dict get $strips $leaf $strip] u1 u2 bottom top
    lassign [span $leaf $bx $mirror $u1 $u2] x1 x2
    draw::port $name m1 $x1 $bottom $x2 $top
}

# Track TRACK of the row, in Metal2 from x1 to x2
proc tile::track {track x1 x2} {
    lassign $track low high
    set row [row_y]
    draw::paint m2 $x1 [+ $row $low] $x2 [+ $row $high]
}

proc tile::track_port {name track x1 x2} {
    lassign $track low high
    set row [row_y]
    draw::port $name m2 $x1 [+ $row $low] $x2 [+ $row $high]
}

# Supply and ground ports on the row's rails, from x1 to x2
proc tile::rail_ports {x1 x2} {
    set row [row_y]
    draw::port VDD m1 $x1 [+ $row [stage::low $stage::vdd]] $x2 [+ $row [stage::high $stage::vdd]] power
    draw::port VSS m1 $x1 [+ $row [stage::low $stage::vss]] $x2 [+ $row [stage::high $stage::vss]] ground
}

# Keep a Metal3 landing on a bias rail clear of the stages' via1s on that
# rail: the distance from x to the nearest bias via of a stage at xs
proc tile::clearance {x xs offset} {
    set nearest 1e9
    foreach stage_x $xs {
        set via [+ $stage_x $offset 2.445]
        set nearest [expr {min($nearest, abs($x - $via))}]
    }
    return $nearest
}

# ------------------------------------------------------------ vcdl tiler ---
# N-stage VCDL: dummy, N single-line stages on VB1, dummy, with one tuning
# branch below. The VB2 rail, which only passes through a single line, is
# tied to ground and shields like the rails beside it. Ports IN OUT VT VFIX
# VDD VSS; IN and OUT are on track A at the left and right edges.
namespace eval vcdl {
    namespace path ::tcl::mathop
}

proc vcdl::tile {cell stages} {
    tile::whole stages $stages
    set pitch $stage::pitch
    tile::begin $cell

    set entries [list [list dstage_dummy XDL {VB VSS VDD VSS}]]
    set previous IN
    for {set index 1} {$index <= $stages} {incr index} {
        set next [expr {$index == $stages ? "OUT" : "N$index"}]
        lappend entries [list dstage_single XS$index [list $previous $next VB VSS VDD VSS]]
        set previous $next
    }
    lappend entries [list dstage_dummy XDR {VB VSS VDD VSS}]
    tile::under vcdl_branch
    lassign [tile::row $entries] xs width

    # branch centred below the row
    set bx [draw::snap [/ [- $width [tile::branch vcdl_branch width]] 2.0]]
    tile::place vcdl_branch $bx 0 0 XBR {VT VFIX VB VDD VSS}
    tile::branch_supply vcdl_branch $bx 0
    tile::branch_bias   vcdl_branch $bx 0 vb1

    # VB2 to the ground rails beside it, in the left dummy
    set row [tile::row_y]
    draw::paint m2 3.00 [+ $row [stage::low $stage::guard]] 3.30 [+ $row [stage::high $stage::shield]]

    # track A over the dummies to the edges
    tile::track $stage::track_a 0 [+ $pitch 0.20]
    tile::track $stage::track_a [- $width $pitch 0.20] $width

    tile::track_port IN  $stage::track_a 0 0.20
    tile::track_port OUT $stage::track_a [- $width 0.20] $width
    tile::branch_port VT   vcdl_branch $bx 0 VT
    tile::branch_port VFIX vcdl_branch $bx 0 VFIX
    tile::rail_ports 0 $width

    tile::write_netlist $cell "$stages-stage VCDL with its tuning branch" {IN OUT VT VFIX VDD VSS}
    draw::save $cell
}

if {![info exists tile::library]} {
    tile::run vcdl
}
