# ============================================================================
# dstage_dummy.tcl  Painter of the end dummy of a VCDL row
# ============================================================================

namespace eval stage {
    variable library 1
}
source [file join [file dirname [info script]] dstage_pair.tcl]

set width $stage::pitch

draw::begin dstage_dummy

# Contact the IP gate above IP, through a gap in the well tie: the gap
# between the rows has no room for both the IN and the IP gate contact.
stage::rails   $width {{6.64 7.08}}
stage::devices 0

# MN gate and drain to ground
draw::paint m1 0.795 0.30 1.005 2.41
draw::paint m1 0.38  0.30 0.54  2.78

# MP gate and drain to supply
draw::paint poly 0.65 3.90 1.65 4.09
draw::cuts  pc   1.07 3.86 1.23 4.02
draw::paint m1   1.07 3.81 1.23 4.75
draw::paint m1   0.38 3.44 0.54 4.75

# MS gate to ground
draw::paint m1 3.32 0.30 3.58 0.66

# IN gate, contacted below IN, and drain to ground
draw::paint poly 5.86  1.43 6.16  1.62
draw::cuts  pc   5.93  1.50 6.09  1.66 x
draw::paint m1   5.56  0.30 6.14  1.71
draw::paint m1   7.945 0.30 8.155 2.78

# IP gate and drain to supply
draw::paint poly 6.71  4.60 7.01  4.79
draw::cuts  pc   6.78  4.56 6.94  4.72
draw::paint m1   6.78  4.51 6.94  4.75
draw::paint m1   7.945 3.44 8.155 4.75

stage::rail_ports $width

draw::finish dstage_dummy
