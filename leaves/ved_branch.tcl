# ============================================================================
# ved_branch.tcl  Painter of the tuning branches of the VCDL pair
# ============================================================================

# Two cells are written: ved_branch and vcal_branch. They share the n-well
# with its tie, the two upper strips of the stack under one gate plate,
# and the mirror diode beside the well; vcal_branch adds the lower strip
# and the switch. Each strip is one stack device, its gate the plate.

namespace eval branch {
    namespace path ::tcl::mathop

    # gate plate {left right}, strip width, and the bottom of each strip:
    # the first device of vcal_branch, then the two that both cells hold
    variable plate  {0.68 12.93}
    variable strip  0.185
    variable lower  0.87
    variable middle 1.38
    variable upper  1.89
}

# Contact pad of a strip end, its left edge at x, for the strip at y
proc branch::pad {x y} {
    draw::paint pdiff $x [- $y 0.06] [+ $x 0.30] [+ $y 0.24]
    draw::cuts  pdc   [+ $x 0.07] [+ $y 0.01] [+ $x 0.23] [+ $y 0.17] x
}

# n-well and its tie along the bottom, the supply strip
proc branch::well {} {
    draw::paint nwell 0    0    14.55 2.45
    draw::paint nsd   0.24 0.24 14.31 0.54
    draw::cuts  nsc   0.31 0.31 14.24 0.47 x
}

# Upper strips: joined at the left end, contacted at the right end, under
# the plate that reaches down over the lower strip. The plate is contacted
# above the strips.
proc branch::stack {} {
    variable plate
    variable strip
    variable lower
    variable middle
    variable upper
    lassign $plate left right

    foreach y [list $middle $upper] {
        draw::paint pdiff 0.31 $y [+ $right 0.07] [+ $y $strip]
        pad [+ $right 0.07] $y
    }
    draw::paint pdiff 0.31 $middle 0.61 [+ $upper $strip]

    draw::paint poly $left [- $lower 0.18] $right 2.445
    draw::cuts  pc   2.805 2.215 10.805 2.375 x
}

# Mirror diode: D1 and D2 in series on one 4 um diffusion, VB D1 D_M D2 VSS,
# gates contacted below it and a substrate tie at each end, so that no
# part of the diffusion lies more than 20 um from a tie (LU.b). The left
# tie is contacted above the VB link and joins the right one by a ground
# strip along the top edge. The diffusion ends 0.33 um below that edge,
# which the row's substrate tie abuts in the pair: that is the least space
# from an nFET to a tap.
proc branch::diode {} {
    draw::paint psd 14.79 0.37 15.09 4.37
    draw::cuts  psc 14.86 2.40 15.02 4.30

    draw::paint ndiff 15.30 0.37 48.21 4.37
    foreach left {15.64 31.87} {
        set centre [+ $left 8.0]
        draw::paint poly $left           0    [+ $left 16.0]   4.55
        draw::cuts  pc   [- $centre 0.08] 0.07 [+ $centre 0.08] 0.23 x
    }
    draw::cuts ndc 15.37 0.44 15.53 4.30 x
    draw::cuts ndc 47.98 0.44 48.14 4.30 x

    draw::paint psd 48.42 0.37 48.72 4.37
    draw::cuts  psc 48.49 0.44 48.65 4.30

    # gates to the VB column
    draw::paint m1 15.32 0.07 40.00 0.23
    draw::paint m1 15.32 0.07 15.58 0.44

    # source and right tie up to the top edge, the left tie up to it, and
    # the ground strip between them
    draw::paint m1 47.93 0.44 48.70 4.70
    draw::paint m1 14.82 2.35 15.06 4.70
    draw::paint m1 14.82 4.54 48.70 4.70
}

# Ports of both cells but the tuning input. The VB link runs from the upper
# strip's drain to the diode's VB column.
proc branch::pads {} {
    draw::port VB  m1 13.02 1.83 15.58 2.13
    draw::port VDD m1 0.26  0.31 14.29 0.47 power
    draw::port VSS m1 47.93 0.44 48.70 4.70 ground
}

# ---------------------------------------------------------------- VCDL1 ---
draw::begin ved_branch
branch::well
branch::stack
branch::diode

# first device's source down to the tie
draw::paint m1 13.02 0.47 13.28 1.39

draw::port VT m1 2.755 2.215 10.855 2.375
branch::pads
draw::save ved_branch

# ---------------------------------------------------------------- VCDL2 ---
draw::begin vcal_branch
branch::well
branch::stack
branch::diode

# lower strip, its source down to the tie and its drain joined to the
# middle strip's
draw::paint pdiff 0.31 $branch::lower 13.00 [expr {$branch::lower + $branch::strip}]
branch::pad 0.31  $branch::lower
branch::pad 13.00 $branch::lower
draw::paint m1 0.33  0.47 0.59  0.88
draw::paint m1 13.02 1.04 13.28 1.39

# switch from the supply to the lower strip's drain
draw::paint pdiff 13.30 0.89 13.94 1.04
draw::paint pdiff 13.94 0.81 14.24 1.11
draw::cuts  pdc   14.01 0.88 14.17 1.04 x
draw::paint poly  13.37 0.71 13.87 1.41
draw::cuts  pc    13.54 1.18 13.70 1.34
draw::paint m1    13.96 0.47 14.22 0.88

# gates to ground: up from the plate's contacts to the top edge, and along
# it to the diode's ground strip
draw::paint m1 10.55 2.375 10.855 4.70
draw::paint m1 10.55 4.54  14.82  4.70

draw::port VCAL m1 13.49 1.13 13.75 1.50
branch::pads
draw::finish vcal_branch
