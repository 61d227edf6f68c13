# ============================================================================
# wrap_cut.tcl  Wrapped tile with its ring cut open on the left side
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. .. .. leaves guard_ring.tcl]

# Each tap of the ring loses its diffusion, cuts and Metal1 across its whole
# width, over one pitch of its left column of cuts. The piece runs from the
# middle of one gap between cuts to the middle of the next, because a cut
# left in part makes the GDS writer report an error. Wells, nBuLay and the
# contents, a subcell, stay whole.
set cell [rings::setting RING_CELL]
set kind [rings::setting RING_KIND {p n}]
lassign [rings::open $cell] x1 y1 x2 y2
set height [expr {$y2 - $y1}]

set taps [dict get {p {p_ntap {nsd nsc}} n {n_ntap {nsd nsc} n_ptap {psd psc}}} $kind]
foreach {band layers} $taps {
    lassign [set ring::$band] low high
    set clear  [expr {$high - $ring::inset + $draw::gap}]
    set rows   [draw::spread $clear [expr {$height - $clear}]]
    set middle [expr {[llength $rows] / 2}]
    lassign [lrange $rows [expr {$middle - 1}] [expr {$middle + 1}]] below here above
    set bottom [draw::snap [expr {($below + $draw::cut + $here) / 2.0}]]
    set top    [draw::snap [expr {($here + $draw::cut + $above) / 2.0}]]
    rings::erase [expr {$x1 + $low}] [expr {$y1 + $bottom}] [expr {$x1 + $high}] [expr {$y1 + $top}] \
        [join [concat $layers metal1] ,]
}
rings::write
