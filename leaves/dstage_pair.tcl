# ============================================================================
# dstage_pair.tcl  Painter of the matched VCDL1/VCDL2 stage pair
# ============================================================================

# Columns are from the stage's left edge and rows from the cell's bottom
# edge, in um. Stage B is stage A moved right by one pitch.
namespace eval stage {
    namespace path ::tcl::mathop

    variable pitch   8.51

    # rails and tracks, {bottom top}
    variable vss     {0.00 0.30}
    variable vb1     {0.60 0.80}
    variable track_a {1.20 1.40}
    variable track_b {1.80 2.00}
    variable vb2     {2.40 2.60}
    variable vdd     {4.75 5.05}
    variable well    {3.11 5.29}
}

proc stage::low  {span} { return [lindex $span 0] }
proc stage::high {span} { return [lindex $span 1] }

# Rails run edge to edge. The well tie may leave out spans {left right},
# where a gate is contacted above its device.
proc stage::rails {width {untied {}}} {
    variable vss
    variable vb1
    variable vb2
    variable vdd
    variable well

    # substrate tie under the ground rail
    draw::paint psd 0    [low $vss]          $width          [high $vss]
    draw::cuts  psc 0.17 [+ [low $vss] 0.07] [- $width 0.17] [- [high $vss] 0.07]
    draw::paint m1  0    [low $vss]          $width          [high $vss]

    # n-well and its tie under the supply rail
    draw::paint nwell 0 [low $well] $width [high $well]
    foreach {left right} [concat 0.24 {*}$untied [- $width 0.24]] {
        draw::paint nsd $left          [low $vdd]          $right          [high $vdd]
        draw::cuts  nsc [+ $left 0.07] [+ [low $vdd] 0.07] [- $right 0.07] [- [high $vdd] 0.07]
    }
    draw::paint m1 0 [low $vdd] $width [high $vdd]

    # bias rails
    draw::paint m2 0 [low $vb1] $width [high $vb1]
    draw::paint m2 0 [low $vb2] $width [high $vb2]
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

# Devices, contacts and source straps, the same in every stage and in the
# dummy. Gate poly across the gap between the rows is left to the caller.
proc stage::devices {x} {
    variable vss
    variable vdd

    # p-channel row: MP, IP
    draw::paint pdiff [+ $x 0.31] 3.42 [+ $x 1.99] 3.72
    draw::paint pdiff [+ $x 5.49] 3.42 [+ $x 8.20] 4.42

    # n-channel row: MN and MS on one diffusion, IN sharing the source
    draw::paint ndiff [+ $x 0.31] 2.50 [+ $x 1.22] 2.80
    draw::paint ndiff [+ $x 1.22] 0.80 [+ $x 5.79] 2.80
    draw::paint ndiff [+ $x 5.79] 1.80 [+ $x 8.20] 2.80

    # gates: MP, MN, MS, IN, IP
    draw::paint poly [+ $x 0.65] 3.24 [+ $x 1.65] 3.90
    draw::paint poly [+ $x 0.65] 2.13 [+ $x 1.15] 2.98
    draw::paint poly [+ $x 1.45] 0.43 [+ $x 5.45] 2.98
    draw::paint poly [+ $x 5.86] 1.62 [+ $x 7.86] 2.98
    draw::paint poly [+ $x 5.86] 3.24 [+ $x 7.86] 4.60

    # diffusion contacts
    draw::cuts ndc [+ $x 0.38] 2.57 [+ $x 0.54] 2.73
    draw::cuts ndc [+ $x 5.56] 0.87 [+ $x 5.72] 2.71
    draw::cuts ndc [+ $x 7.97] 1.87 [+ $x 8.13] 2.73
    draw::cuts pdc [+ $x 0.38] 3.49 [+ $x 0.54] 3.65
    draw::cuts pdc [+ $x 1.76] 3.49 [+ $x 1.92] 3.65
    draw::cuts pdc [+ $x 5.56] 3.49 [+ $x 5.72] 4.35
    draw::cuts pdc [+ $x 7.97] 3.49 [+ $x 8.13] 4.35

    # gate contacts below MN and MS
    # Cap the MS contact's Metal1 along x: capped along y it comes within
    # 0.15 um of the ground rail.
    draw::cuts pc [+ $x 0.82] 2.20 [+ $x 0.98] 2.36
    draw::cuts pc [+ $x 3.37] 0.50 [+ $x 3.53] 0.66 x

    # sources to the rails
    draw::paint m1 [+ $x 5.56] [high $vss] [+ $x 5.72] 2.76
    draw::paint m1 [+ $x 1.76] 3.44        [+ $x 1.92] [low $vdd]
    draw::paint m1 [+ $x 5.56] 3.44        [+ $x 5.72] [low $vdd]
}

# One delay stage. Its input, output and bias straps cross both tracks and
# both bias rails; only the vias pick the stage's own.
proc stage::stage {x track bias} {
    variable track_a
    variable vb2
    devices $x

    # input MP/MN: one gate through the gap, strap down to the tracks
    draw::paint poly [+ $x 0.65]  2.98                     [+ $x 1.15]  3.24
    draw::paint m1   [+ $x 0.795] [- [low $track_a] 0.045] [+ $x 1.005] 2.41

    # inner node X: drains MP/MN to the IP/IN gate, across the gap
    draw::paint poly [+ $x 5.86] 2.98 [+ $x 7.86] 3.24
    draw::cuts  pc   [+ $x 5.93] 2.94 [+ $x 6.09] 3.10 x
    draw::paint m1   [+ $x 0.38] 2.52 [+ $x 0.54] 3.70
    draw::paint m1   [+ $x 0.38] 2.94 [+ $x 6.14] 3.10

    # output IP/IN, down to the tracks
    draw::paint m1 [+ $x 7.945] [- [low $track_a] 0.045] [+ $x 8.155] 4.40

    # bias strap of the starving gate, up to both bias rails
    draw::paint m1 [+ $x 3.32] 0.50 [+ $x 3.58] [+ [high $vb2] 0.045]

    # vias to the stage's own track and bias rail
    draw::paint via1 [+ $x 0.80] [low $track] [+ $x 1.00] [high $track]
    draw::paint via1 [+ $x 7.95] [low $track] [+ $x 8.15] [high $track]
    draw::paint via1 [+ $x 3.35] [low $bias]  [+ $x 3.55] [high $bias]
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
# start 0.12 um before their via so that B_OUT, cut short by the cell
# edge, still has the Metal2 minimum area.
set in_end    1.045
set out_start 7.785
set edge      [expr {$width - 0.20}]
lassign $stage::track_a a_low a_high
lassign $stage::track_b b_low b_high

draw::paint m2 0                       $a_low [expr {$a + $in_end}] $a_high
draw::paint m2 [expr {$a + $out_start}] $a_low $width                $a_high
draw::paint m2 0                       $b_low [expr {$b + $in_end}] $b_high
draw::paint m2 [expr {$b + $out_start}] $b_low $width                $b_high

draw::port A_IN  m2 0     $a_low 0.20   $a_high
draw::port A_OUT m2 $edge $a_low $width $a_high
draw::port B_IN  m2 0     $b_low 0.20   $b_high
draw::port B_OUT m2 $edge $b_low $width $b_high
stage::rail_ports $width

draw::finish dstage_pair
