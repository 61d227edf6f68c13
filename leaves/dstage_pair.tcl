# ============================================================================
# dstage_pair.tcl  Painter of the matched VCDL1/VCDL2 stage pair
# ============================================================================

# Columns are from the stage's left edge and rows from the cell's bottom
# edge, in um. Stage B is stage A moved right by one pitch.
namespace eval stage {
    namespace path ::tcl::mathop

    variable pitch   8.985

    # rails and tracks, {bottom top}
    variable vss     {0.00 0.30}
    variable vb1     {0.60 0.80}
    variable guard   {1.01 1.21}
    variable vb2     {1.42 1.62}
    variable shield  {1.83 2.03}
    variable track_a {3.50 3.70}
    variable divider {3.91 4.11}
    variable track_b {4.32 4.52}
    variable vdd     {4.75 5.05}
    variable well    {3.11 5.29}

    # window in the ground plate around the bias strap, {left right}
    variable window  {2.095 2.795}
}

proc stage::low  {span} { return [lindex $span 0] }
proc stage::high {span} { return [lindex $span 1] }

# Rails run edge to edge. The well tie may leave out spans {left right},
# where a gate is contacted above its device.
proc stage::rails {width {untied {}}} {
    variable vss
    variable vb1
    variable guard
    variable vb2
    variable shield
    variable divider
    variable vdd
    variable well

    draw::rails $width $vss $vdd $well $untied

    # bias rails, each below a ground shield
    draw::paint m2 0 [low $vb1]    $width [high $vb1]
    draw::paint m2 0 [low $guard]  $width [high $guard]
    draw::paint m2 0 [low $vb2]    $width [high $vb2]
    draw::paint m2 0 [low $shield] $width [high $shield]

    # ground line between the tracks of the two lines
    draw::paint m2 0 [low $divider] $width [high $divider]
}

proc stage::rail_ports {width} {
    variable vss
    variable vb1
    variable vb2
    variable vdd
    draw::port VB1 m2 0 [low $vb1] $width [high $vb1]
    draw::port VB2 m2 0 [low $vb2] $width [high $vb2]
    draw::port VDD m1 0 [low $vdd] $width [high $vdd] power
    draw::port VSS m1 0 [low $vss] $width [high $vss] ground
}

# Ground plate of one stage: under the bias rails, over the starving gate
# and over the empty part of the p-channel row, open only around the bias
# strap. The gate and the rails then face nothing but ground and bias.
proc stage::plate {x} {
    variable pitch
    variable vss
    variable guard
    variable vb2
    variable shield
    variable divider
    variable window
    set bottom [high $vss]
    set above  [+ [high $vb2] 0.225]

    draw::paint m1 [+ $x 0.125]          $bottom [+ $x [low $window]] $above
    draw::paint m1 [+ $x [high $window]] $bottom [+ $x $pitch -0.10]  [high $shield]
    draw::paint m1 [+ $x 0.125]          $above  [+ $x 4.60]          3.26
    draw::paint m1 [+ $x 0.125]          3.26    [+ $x 3.955]         4.53

    # shields to the plate
    draw::paint via1 [+ $x 0.155] [low $guard]   [+ $x 0.355] [high $guard]
    draw::paint via1 [+ $x 7.00]  [low $guard]   [+ $x 7.20]  [high $guard]
    draw::paint via1 [+ $x 0.155] [low $shield]  [+ $x 0.355] [high $shield]
    draw::paint via1 [+ $x 0.155] [low $divider] [+ $x 0.355] [high $divider]
}

# Devices, contacts and source straps, the same in every stage and in the
# dummy. Gate poly across the gap between the rows is left to the caller.
# The starving device MS is 2 um wide unless a narrower width is given,
# which slows the stage's slow edge; its diffusion keeps its top edge, where
# it joins MN.
proc stage::devices {x {starving 2.0}} {
    variable vdd
    if {$starving < 0.5 || $starving > 2.0} {
        error "starving width $starving um is outside 0.5 to 2 um"
    }
    set floor [- 2.80 $starving]

    # n-channel row: MS and MN on one diffusion, IN apart
    draw::paint ndiff [+ $x 0.105] $floor [+ $x 4.675] 2.80
    draw::paint ndiff [+ $x 4.675] 2.50 [+ $x 5.785] 2.80
    draw::paint ndiff [+ $x 5.995] 1.80 [+ $x 8.675] 2.80

    # p-channel row: MP, IP
    draw::paint pdiff [+ $x 4.105] 3.42 [+ $x 5.785] 3.72
    draw::paint pdiff [+ $x 5.995] 3.42 [+ $x 8.675] 4.42

    # gates: MS, MN, IN, MP, IP
    draw::paint poly [+ $x 0.445] 0.43 [+ $x 4.445] 2.98
    draw::paint poly [+ $x 4.945] 2.32 [+ $x 5.445] 2.98
    draw::paint poly [+ $x 6.335] 1.62 [+ $x 8.335] 2.98
    draw::paint poly [+ $x 4.445] 3.24 [+ $x 5.445] 4.09
    draw::paint poly [+ $x 6.335] 3.24 [+ $x 8.335] 4.60

    # diffusion contacts
    draw::cuts ndc [+ $x 0.175] [+ $floor 0.07] [+ $x 0.335] 2.73
    draw::cuts ndc [+ $x 5.555] 2.57 [+ $x 5.715] 2.73
    draw::cuts ndc [+ $x 6.065] 1.87 [+ $x 6.225] 2.71

    # Contact the IN drain on its upper half only, to clear the ground plate
    # that runs under the shield rail.
    draw::cuts ndc [+ $x 8.445] 2.26 [+ $x 8.605] 2.73
    draw::cuts pdc [+ $x 4.175] 3.49 [+ $x 4.335] 3.65
    draw::cuts pdc [+ $x 5.555] 3.49 [+ $x 5.715] 3.65
    draw::cuts pdc [+ $x 6.065] 3.49 [+ $x 6.225] 4.35
    draw::cuts pdc [+ $x 8.445] 3.49 [+ $x 8.605] 4.35

    # gate contacts: MS below its device, MP above
    # Cap the MS contact's Metal1 along x: capped along y it comes within
    # 0.15 um of the ground rail.
    draw::cuts pc [+ $x 2.365] 0.50 [+ $x 2.525] 0.66 x
    draw::cuts pc [+ $x 4.865] 3.86 [+ $x 5.025] 4.02

    # sources to the rails; MS's is part of the ground plate
    draw::paint m1 [+ $x 6.065] 1.62 [+ $x 6.225] 2.76
    draw::paint m1 [+ $x 4.175] 3.44 [+ $x 4.335] [low $vdd]
    draw::paint m1 [+ $x 6.065] 3.44 [+ $x 6.225] [low $vdd]
}

# One delay stage. Its input and output straps cross both tracks and its
# bias strap both bias rails; only the vias pick the stage's own.
proc stage::stage {x track bias {starving 2.0}} {
    variable track_a
    variable track_b
    variable vb2
    devices $x $starving
    plate   $x

    # input MP/MN: one gate through the gap, strap up to the tracks
    draw::paint poly [+ $x 4.945] 2.98 [+ $x 5.445] 3.24
    draw::paint m1   [+ $x 4.84]  [- [low $track_a] 0.045] [+ $x 5.05] [+ [high $track_b] 0.045]

    # inner node X: drains MN/MP to the IN/IP gate, across the gap
    draw::paint poly [+ $x 6.335] 2.98 [+ $x 8.335] 3.24
    draw::cuts  pc   [+ $x 6.405] 2.94 [+ $x 6.565] 3.10 x
    draw::paint m1   [+ $x 5.555] 2.52 [+ $x 5.715] 3.70
    draw::paint m1   [+ $x 5.555] 2.94 [+ $x 6.615] 3.10

    # output IN/IP, up to the tracks
    draw::paint m1 [+ $x 8.42] 2.21 [+ $x 8.63] [+ [high $track_b] 0.045]

    # bias strap of the starving gate, up to both bias rails
    draw::paint m1 [+ $x 2.315] 0.50 [+ $x 2.575] [+ [high $vb2] 0.045]

    # vias to the stage's own track and bias rail
    draw::paint via1 [+ $x 4.845] [low $track] [+ $x 5.045] [high $track]
    draw::paint via1 [+ $x 8.425] [low $track] [+ $x 8.625] [high $track]
    draw::paint via1 [+ $x 2.345] [low $bias]  [+ $x 2.545] [high $bias]
}

# The dummy's painter sources this file for the procedures only.
if {[info exists stage::library]} {
    return
}

set width [expr {2 * $stage::pitch}]
set a     0
set b     $stage::pitch

draw::begin dstage_pair
stage::rails $width
stage::stage $a $stage::track_a $stage::vb1
stage::stage $b $stage::track_b $stage::vb2

# Tracks, cut inside each stage between its input and its output, and
# their ports at the cell edges where the next pair abuts. Output pieces
# start 0.725 um before the cell edge so that B_OUT, cut short by the
# edge, still has the Metal2 minimum area.
set in_end    5.09
set out_start [expr {$stage::pitch - 0.725}]
set edge      [expr {$width - 0.20}]
lassign $stage::track_a a_low a_high
lassign $stage::track_b b_low b_high

draw::paint m2 0                        $a_low [expr {$a + $in_end}] $a_high
draw::paint m2 [expr {$a + $out_start}] $a_low $width                $a_high
draw::paint m2 0                        $b_low [expr {$b + $in_end}] $b_high
draw::paint m2 [expr {$b + $out_start}] $b_low $width                $b_high

draw::port A_IN  m2 0     $a_low 0.20   $a_high
draw::port A_OUT m2 $edge $a_low $width $a_high
draw::port B_IN  m2 0     $b_low 0.20   $b_high
draw::port B_OUT m2 $edge $b_low $width $b_high
stage::rail_ports $width

draw::finish dstage_pair
