# ============================================================================
# pd_flop.tcl  Painter of the phase-detector flip-flop
# ============================================================================

# Columns and rows are in um from the cell's lower left corner. NMOS stand
# on the ground rail and PMOS hang from the supply rail. Between the rows
# run five Metal1 tracks; gates reach their net's track in poly and drains
# cross the tracks on Metal2. The clocks keep to the lower three tracks,
# and the master's nodes stay above them with a wider gap, which keeps
# clock charge off the deciding node.
namespace eval flop {
    namespace path ::tcl::mathop

    variable width 9.33

    # rows, {bottom top}
    variable vss       {0.00 0.30}
    variable vdd       {4.62 4.92}
    variable well      {2.90 5.16}
    variable nmos_row  {0.65 0.95}
    variable pmos_row  {3.99 4.29}
    variable nmos_wide {0.65 1.15}
    variable pmos_wide {3.29 4.29}
    variable gate      {0.47 4.47}

    # track centres: CB, CI, CB, then M1 and S2, M2 and S1
    variable tracks {1.47 1.97 2.47 3.07 3.47}
}

proc flop::low   {span}  { return [lindex $span 0] }
proc flop::high  {span}  { return [lindex $span 1] }
proc flop::level {index} { variable tracks; return [lindex $tracks $index] }
proc flop::span  {index} { return [list [- [level $index] 0.105] [+ [level $index] 0.105]] }

# ------------------------------------------------------------ procedures ---

proc flop::rails {} {
    variable width
    variable vss
    variable vdd
    variable well
    draw::rails $width $vss $vdd $well
}

proc flop::track {index left right} {
    draw::paint m1 $left [low [span $index]] $right [high [span $index]]
}

proc flop::via {x y} {
    draw::paint via1 [- $x 0.10] [- $y 0.10] [+ $x 0.10] [+ $y 0.10]
}

# Poly pad on a track, contacted at x when x is given
proc flop::pad {index left right {x {}}} {
    set y [level $index]
    draw::paint poly $left [- $y 0.15] $right [+ $y 0.15]
    if {$x ne {}} {
        draw::cuts pc [- $x 0.08] [- $y 0.08] [+ $x 0.08] [+ $y 0.08] x
    }
}

proc flop::diffusion {left right} {
    variable nmos_row
    variable pmos_row
    draw::paint ndiff $left [low $nmos_row] $right [high $nmos_row]
    draw::paint pdiff $left [low $pmos_row] $right [high $pmos_row]
}

proc flop::contacts {x nmos pmos} {
    draw::cuts ndc [- $x 0.08] [+ [low $nmos] 0.07] [+ $x 0.08] [- [high $nmos] 0.07]
    draw::cuts pdc [- $x 0.08] [+ [low $pmos] 0.07] [+ $x 0.08] [- [high $pmos] 0.07]
}

proc flop::source {x nmos pmos} {
    variable vss
    variable vdd
    contacts $x $nmos $pmos
    draw::paint m1 [- $x 0.08] [low $vss]              [+ $x 0.08] [- [high $nmos] 0.02]
    draw::paint m1 [- $x 0.08] [+ [low $pmos] 0.02]    [+ $x 0.08] [high $vdd]
}

# Drain of a minimum pair: a via beside each contact and Metal2 across the
# tracks, landing on the track of its net when one is named.
proc flop::drain {x {index {}}} {
    variable nmos_row
    variable pmos_row
    contacts $x $nmos_row $pmos_row
    set nmos_via [+ [high $nmos_row] 0.09]
    set pmos_via [- [low $pmos_row] 0.09]

    draw::paint m1 [- $x 0.105] [+ [low $nmos_row] 0.02] [+ $x 0.105] [+ $nmos_via 0.145]
    draw::paint m1 [- $x 0.105] [- $pmos_via 0.145]      [+ $x 0.105] [- [high $pmos_row] 0.02]
    via $x $nmos_via
    via $x $pmos_via
    draw::paint m2 [- $x 0.10] [- $nmos_via 0.145] [+ $x 0.10] [+ $pmos_via 0.145]
    if {$index ne {}} {
        via $x [level $index]
    }
}

# Input inverter, drawn once for both D and CK so that the pair matches;
# its pin sits on the gate contact, open to Metal2 from above.
proc flop::buffer {left name} {
    variable nmos_wide
    variable pmos_wide
    variable gate
    set right [+ $left 0.94]
    set x     [+ $left 0.47]
    lassign [span 2] bottom top

    draw::paint ndiff $left [low $nmos_wide] $right [high $nmos_wide]
    draw::paint pdiff $left [low $pmos_wide] $right [high $pmos_wide]
    draw::paint poly  [+ $left 0.34] [low $gate] [+ $left 0.60] [high $gate]
    pad 2 [+ $left 0.32] [+ $left 0.62] $x

    source   [+ $left 0.15] $nmos_wide $pmos_wide
    contacts [+ $left 0.79] $nmos_wide $pmos_wide
    draw::port $name m1 $left $bottom [+ $left 0.60] $top
}

# ------------------------------------------------------------------ cell ---

set width $flop::width
set nmos  $flop::nmos_row
set pmos  $flop::pmos_row

draw::begin pd_flop
flop::rails

# input buffers
flop::buffer 1.50 D
flop::buffer 0.35 CK

# CB up to the lowest track
draw::paint m1 1.06  0.77  1.22  1.575
draw::paint m1 1.035 3.055 1.245 3.40
flop::via 1.14 3.20
flop::via 1.14 [flop::level 0]
draw::paint m2 1.04 1.325 1.24 3.345

# DB over to the master's first drain
draw::paint m1 2.21 0.77 2.80 0.93
draw::paint m1 2.21 4.06 2.80 4.22

# -------------------------------------------------------------- master ---

flop::diffusion 2.65 4.79

# gates T1, F2 split; F1, M whole
draw::paint poly 2.99 0.47 3.12 1.62
draw::paint poly 2.99 1.82 3.12 4.47
draw::paint poly 3.50 0.47 3.63 2.12
draw::paint poly 3.50 2.32 3.63 4.47
draw::paint poly 3.81 0.47 3.94 4.47
draw::paint poly 4.32 0.47 4.45 4.47

# T1's PMOS and F2's NMOS gates share one CI pad; their other halves take
# CB from the tracks on either side of it.
flop::pad 0 2.905 3.205 3.055
flop::pad 1 2.99  3.63  3.31
flop::pad 2 3.33  3.63  3.48
flop::pad 4 3.81  4.11  3.96
flop::pad 3 4.32  4.62  4.47

# diffusion contacts
flop::drain  2.80
flop::drain  3.31 3
flop::source 4.13 $nmos $pmos
flop::drain  4.64 4

# CB tracks joined
flop::via 4.13 [flop::level 0]
flop::via 4.13 [flop::level 2]
draw::paint m2 4.03 1.325 4.23 2.615

# --------------------------------------------------------------- slave ---

flop::diffusion 5.00 7.96

# gates K, S1 whole; S2, G2 split; G1, I whole
draw::paint poly 5.34 0.47 5.47 4.47
draw::paint poly 5.85 0.47 5.98 4.47
draw::paint poly 6.16 0.47 6.29 2.12
draw::paint poly 6.16 2.32 6.29 4.47
draw::paint poly 6.67 0.47 6.80 1.62
draw::paint poly 6.67 1.82 6.80 4.47
draw::paint poly 6.98 0.47 7.11 4.47
draw::paint poly 7.49 0.47 7.62 4.47

# gate pads
flop::pad 0 5.255 5.555 5.405
flop::pad 3 5.68  5.98  5.83
flop::pad 2 6.16  6.46  6.31
flop::pad 1 6.16  6.80  6.48
flop::pad 0 6.50  6.80  6.65
flop::pad 3 6.98  7.28  7.13
flop::pad 4 7.49  7.79  7.64

# diffusion contacts
flop::drain  5.15 1
flop::source 5.66 $nmos $pmos
flop::drain  6.48 4
flop::source 7.30 $nmos $pmos
flop::drain  7.81 3

# CB tracks joined
flop::via 5.66 [flop::level 0]
flop::via 5.66 [flop::level 2]
draw::paint m2 5.56 1.325 5.76 2.615

# -------------------------------------------------------------- output ---

flop::diffusion 8.17 8.98
draw::paint poly  8.51 0.47 8.64 4.47
flop::pad    3 8.425 8.725 8.575
flop::source 8.32 $nmos $pmos
flop::drain  8.83

# -------------------------------------------------------------- tracks ---

# net, track, left, right
foreach {net index left right} {
    CB 0 0.995 6.78
    CI 1 3.18  6.61
    CB 2 3.35  4.275
    CB 2 5.515 6.44
    M1 3 3.165 5.96
    S2 3 7.00  8.705
    M2 4 3.83  4.785
    S1 4 6.335 7.77
} {
    flop::track $index $left $right
    lassign [flop::span $index] bottom top
    draw::label $net m1 $left $bottom $right $top
}

# --------------------------------------------------------------- ports ---

# Q and the rails; D and CK came with their buffers
lassign [flop::span 2] q_low     q_high
lassign $flop::vdd     vdd_low   vdd_high
lassign $flop::vss     vss_low   vss_high
draw::port Q   m2 8.73 $q_low   $width $q_high
draw::port VDD m1 0    $vdd_low $width $vdd_high power
draw::port VSS m1 0    $vss_low $width $vss_high ground

draw::finish pd_flop
