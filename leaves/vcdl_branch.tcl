# ============================================================================
# vcdl_branch.tcl  Painter of the tuning branch of one VCDL line
# ============================================================================

# p-channel stacks, {left right} of the gates and {bottom top} of the rows
set gates {{1.12 11.12} {11.35 21.35}}
set rows  {{1.64 1.79} {0.95 1.10}}

draw::begin vcdl_branch

# n-well and its tie along the stacks
draw::paint nwell 0    0.64 22.03 2.81
draw::paint nsd   0.24 0.95 0.54  2.57
draw::paint nsd   0.54 2.27 21.72 2.57
draw::cuts  nsc   0.31 1.02 0.47  2.16
draw::cuts  nsc   0.31 2.34 21.65 2.50 x

# stacks, tuned above fixed, between the supply and VB pads
foreach row $rows {
    lassign $row bottom top
    draw::paint pdiff 0.75 $bottom 21.72 $top
}
draw::paint pdiff 0.75  0.95 1.05  1.79
draw::paint pdiff 21.42 0.95 21.72 1.79
draw::cuts  pdc   0.82  1.02 0.98  1.72
draw::cuts  pdc   21.49 1.02 21.65 1.72

# gates, contacted above the tuned stack and below the fixed one
foreach gate $gates {
    lassign $gate left right
    set middle [expr {($left + $right) / 2.0}]
    draw::paint poly $left                    1.46 $right                   2.16
    draw::paint poly $left                    0.58 $right                   1.28
    draw::cuts  pc   [expr {$middle - 0.08}] 1.93 [expr {$middle + 0.08}] 2.09 x
    draw::cuts  pc   [expr {$middle - 0.08}] 0.65 [expr {$middle + 0.08}] 0.81 x
}

# mirror diode, drawn as the starving device MS of a stage
draw::paint ndiff 22.34 0.37 27.02 2.37
draw::paint poly  22.68 0.00 26.68 2.55
draw::cuts  ndc   22.41 0.44 22.57 2.30
draw::cuts  ndc   26.79 0.44 26.95 2.30
draw::cuts  pc    24.60 0.07 24.76 0.23 x

# substrate tie
draw::paint psd 27.23 0.37 27.53 2.37
draw::cuts  psc 27.30 0.44 27.46 2.30

# supply pad to the well tie
draw::paint m1 0.31 0.97 0.98 1.77
draw::paint m1 0.31 1.77 0.47 2.34

# VB pad to the diode's drain and gate
draw::paint m1 21.49 0.97 22.57 1.77
draw::paint m1 22.41 0.07 22.57 2.35
draw::paint m1 22.41 0.07 24.81 0.23

# diode's source to the substrate tie
draw::paint m1 26.79 0.39 27.46 2.35

draw::port VT   m1 5.99  1.93 16.48 2.09
draw::port VFIX m1 5.99  0.65 16.48 0.81
draw::port VB   m1 21.49 0.97 22.57 1.77
draw::port VDD  m1 0.26  2.34 21.70 2.50 power
draw::port VSS  m1 26.79 0.39 27.46 2.35 ground

draw::finish vcdl_branch
