# ============================================================================
# dstage_single.tcl  Painter of the single-line delay stages
# ============================================================================

# One stage of a single line, on track A and bias rail VB1, with the rails
# of the pair so that it abuts the pair and the dummy in one row. Track B
# is left out; the VB2 rail passes through. Two cells are written:
# dstage_single, the stage of the pair, and dstage_offset, the same stage
# with a 1.5 um starving device, whose slow edge is about 4/3 of a plain
# one, for a fractional offset VCDL.

namespace eval stage {
    variable library 1
}
source [file join [file dirname [info script]] dstage_pair.tcl]

proc stage::single {cell starving} {
    variable pitch
    variable track_a
    variable vb1
    set in_end    5.09
    set out_start [- $pitch 0.725]
    lassign $track_a low high

    draw::begin $cell
    rails $pitch
    stage 0 $track_a $vb1 $starving

    # track A, cut inside the stage between its input and its output
    draw::paint m2 0          $low $in_end $high
    draw::paint m2 $out_start $low $pitch  $high

    draw::port IN  m2 0                   $low 0.20   $high
    draw::port OUT m2 [- $pitch 0.20]     $low $pitch $high
    rail_ports $pitch
}

stage::single dstage_single 2.0
draw::save dstage_single

stage::single dstage_offset 1.5
draw::finish dstage_offset
