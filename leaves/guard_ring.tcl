# ============================================================================
# guard_ring.tcl  Procedures that paint the PMOS and NMOS guard rings
# ============================================================================

# Each ring is painted into the edit cell with its lower-left outer corner
# at (0, 0). Offsets are from the outer edge inwards, in um. A band {from
# to} runs round the ring between those two offsets.
namespace eval ring {
    namespace path ::tcl::mathop

    # Taps are one contact wide, 0.30 um: 0.16 um cut, 0.07 um Activ
    # around it (Cnt.c), and Metal1 over the whole tap, 0.07 um around the
    # cut (M1.c1).
    variable inset 0.07

    # N-tap ring: n+ tap 0.24 um inside the n-well (NW.e), n-well 0.24 um
    # past the tap. The n-well band stays narrower than 3 um, so that no
    # nBuLay is generated under it.
    variable p_well  {0.00 0.78}
    variable p_ntap  {0.24 0.54}

    # The nBuLay edge lies 0.04 um outside the n+ tap, so that the tap sits
    # on the nBuLay and the n-well overlaps it by 0.85 um (nmosi.d, 0.62).
    # The p+ tap keeps 0.39 um from the n-well (nmosi.c) and 1.24 um from
    # the nBuLay edge (nmosi.b). This n-well band is under 3 um wide too.
    variable n_well  {0.00 1.05}
    variable n_ntap  {0.24 0.54}
    variable n_bulay 0.20
    variable n_ptap  {1.44 1.74}

    # Contents smaller than this across would leave a ring's hole under
    # the well and implant spacings.
    variable least 1.00
}

proc ring::low  {band} { return [lindex $band 0] }
proc ring::high {band} { return [lindex $band 1] }

# Band width: from the outer edge to the clear interior
proc ring::band {kind} {
    variable p_well
    variable n_ptap
    switch -- $kind {
        p       { return [high $p_well] }
        n       { return [high $n_ptap] }
        default { error "ring kind $kind is neither p nor n" }
    }
}

# Clear interior window {left bottom right top} of a ring of the given
# outer size, free of every layer of the ring
proc ring::window {kind width height} {
    set band [band $kind]
    return [lmap value [list $band $band [- $width $band] [- $height $band]] {draw::snap $value}]
}

proc ring::fits {kind width height} {
    variable least
    lassign [window $kind $width $height] left bottom right top
    if {$right - $left < $least || $top - $bottom < $least} {
        error "a $kind ring of $width x $height um leaves less than $least um inside"
    }
}

# Closed frame of a layer over a band
proc ring::frame {layer band width height} {
    set a [low $band]
    set b [high $band]
    draw::paint $layer $a            $a            [- $width $a] $b
    draw::paint $layer $a            [- $height $b] [- $width $a] [- $height $a]
    draw::paint $layer $a            $b            $b            [- $height $b]
    draw::paint $layer [- $width $b] $b            [- $width $a] [- $height $b]
}

# Closed tap of one contact's width: diffusion, a row of cuts along each
# side and Metal1 over the whole tap. The side rows stop one cut space
# short of the corner cuts of the bottom and top rows.
proc ring::tap {diffusion contact band width height} {
    variable inset
    set a     [low $band]
    set b     [high $band]
    set first [+ $a $inset]
    set last  [- $b $inset]
    set clear [+ $last $draw::gap]

    frame $diffusion $band $width $height
    draw::cuts $contact $first $first [- $width $first] $last x
    draw::cuts $contact $first [- $height $last] [- $width $first] [- $height $first] x
    draw::cuts $contact $first $clear $last [- $height $clear] y
    draw::cuts $contact [- $width $last] $clear [- $width $first] [- $height $clear] y
    frame m1 $band $width $height
}

# Port on the bottom side of a tap's Metal1
proc ring::port {name band width use} {
    set a [low $band]
    set b [high $band]
    draw::port $name m1 $a $a [- $width $a] $b $use
}

# N-tap ring around PMOS devices, tied to VDD
proc ring::p {width height} {
    variable p_well
    variable p_ntap
    set width  [draw::snap $width]
    set height [draw::snap $height]
    fits p $width $height

    frame nwell $p_well $width $height
    tap   nsd nsc $p_ntap $width $height
    port  VDD $p_ntap $width power
}

# P-tap ring around NMOS devices in a p-well isolated by nBuLay: the
# nBuLay under the whole ring, the n-well ring over its edge with its n+
# tap on VDD, and the isolated p-well's p+ tap on VSS inside it. The
# p-well is left unpainted: Magic's extraction shields the substrate under
# dnwell, so the p+ tap and the bulk of devices inside the n-well band
# extract as VSS, apart from the substrate outside.
proc ring::n {width height} {
    variable n_well
    variable n_ntap
    variable n_bulay
    variable n_ptap
    set width  [draw::snap $width]
    set height [draw::snap $height]
    fits n $width $height

    draw::paint dnwell $n_bulay $n_bulay [- $width $n_bulay] [- $height $n_bulay]
    frame nwell $n_well $width $height
    tap   nsd nsc $n_ntap $width $height
    tap   psd psc $n_ptap $width $height

    port VSS $n_ptap $width ground
    port VDD $n_ntap $width power
}
