# ============================================================================
# dstage_dummy.tcl  Painter of the end dummy of a VCDL row
# ============================================================================

namespace eval stage {
    variable library 1
}
source [file join [file dirname [info script]] dstage_pair.tcl]

set width $stage::pitch
lassign $stage::window window_left window_right

draw::begin dstage_dummy

# Contact the IP gate above IP, through a gap in the well tie: the gap
# between the rows has no room for both the IN and the IP gate contact.
stage::rails   $width {{7.115 7.555}}
stage::devices 0
stage::plate   0

# MS gate to ground, through the plate's window
draw::paint m1 $window_left 0.30 $window_right 1.845

# MN gate, contacted below MN, and drain to ground
draw::paint poly 4.945 2.13 5.445 2.32
draw::cuts  pc   5.115 2.20 5.275 2.36
draw::paint m1   5.09  2.03 5.30  2.41
draw::paint m1   5.555 2.03 5.715 2.78

# MP gate and drain to supply
draw::paint m1 4.865 3.81 5.025 4.75
draw::paint m1 5.555 3.44 5.715 4.75

# IN gate, contacted below IN, and drain to ground
draw::paint poly 6.335 1.43 6.635 1.62
draw::cuts  pc   6.405 1.50 6.565 1.66 x
draw::paint m1   8.42  2.03 8.63  2.78

# IP gate and drain to supply
draw::paint poly 7.185 4.60 7.485 4.79
draw::cuts  pc   7.255 4.56 7.415 4.72
draw::paint m1   7.255 4.51 7.415 4.75
draw::paint m1   8.42  3.44 8.63  4.75

stage::rail_ports $width

draw::finish dstage_dummy
