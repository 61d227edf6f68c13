# ============================================================================
# draw.tcl  Drawing procedures shared by the leaf painters
# ============================================================================

namespace eval draw {
    variable grid   0.005
    variable cut    0.16
    variable gap    0.18
    variable endcap 0.05
    variable ports  0
}

# Run Magic's commands from the global level; called inside a namespace
# they fail without a message.
proc draw::magic {args} {
    uplevel #0 $args
}

# Coordinates
proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::box {x1 y1 x2 y2} {
    magic box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# Layers
proc draw::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic paint $layer
}

# Contact arrays
# Cuts of the cut size are spread evenly over the span, so that a span
# drawn for one cut holds exactly one.
proc draw::spread {low high} {
    variable cut
    variable gap
    set count [expr {max(1, int(floor(($high - $low + $gap) / ($cut + $gap) + 1e-6)))}]
    set pitch [expr {$count > 1 ? ($high - $low - $cut) / ($count - 1) : 0}]
    set start [expr {$count > 1 ? $low : ($low + $high - $cut) / 2.0}]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        lappend places [snap [expr {$start + $index * $pitch}]]
    }
    return $places
}

# The Metal1 cover gets its end caps (M1.c1) along the longer side of the
# array, or along x or y as asked.
proc draw::cuts {type x1 y1 x2 y2 {along auto}} {
    variable cut
    variable endcap
    set columns [spread $x1 $x2]
    set rows    [spread $y1 $y2]
    foreach x $columns {
        foreach y $rows {
            paint $type $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }

    set left   [lindex $columns 0]
    set right  [expr {[lindex $columns end] + $cut}]
    set bottom [lindex $rows 0]
    set top    [expr {[lindex $rows end] + $cut}]
    if {$along eq "auto"} {
        set along [expr {$right - $left > $top - $bottom ? "x" : "y"}]
    }
    if {$along eq "x"} {
        paint m1 [expr {$left - $endcap}] $bottom [expr {$right + $endcap}] $top
    } else {
        paint m1 $left [expr {$bottom - $endcap}] $right [expr {$top + $endcap}]
    }
}

# Supply rails: ground on a substrate tie along vss, supply on a well tie
# along vdd, and the n-well over the span well, each {bottom top}. The well
# tie may leave out spans {left right} where a gate is contacted through it.
proc draw::rails {width vss vdd well {untied {}}} {
    lassign $vss vss_low vss_high
    lassign $vdd vdd_low vdd_high
    lassign $well well_low well_high

    paint psd 0 $vss_low $width $vss_high
    cuts  psc 0.17 [expr {$vss_low + 0.07}] [expr {$width - 0.17}] [expr {$vss_high - 0.07}]
    paint m1  0 $vss_low $width $vss_high

    paint nwell 0 $well_low $width $well_high
    foreach {left right} [concat 0.24 {*}$untied [expr {$width - 0.24}]] {
        paint nsd $left $vdd_low $right $vdd_high
        cuts  nsc [expr {$left + 0.07}] [expr {$vdd_low + 0.07}] [expr {$right - 0.07}] [expr {$vdd_high - 0.07}]
    }
    paint m1 0 $vdd_low $width $vdd_high
}

# Labels and ports
proc draw::label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic label $name c $layer
}

# Ports are numbered in the order they are made.
proc draw::port {name layer x1 y1 x2 y2 {use signal}} {
    variable ports
    paint $layer $x1 $y1 $x2 $y2
    label $name $layer $x1 $y1 $x2 $y2
    incr ports
    magic port make $ports
    magic port use $use
    if {$use eq "signal"} {
        magic port class inout
    }
}

# Cells
proc draw::begin {cell} {
    variable ports 0
    magic drc off
    magic load $cell -silent
}

# Check and write the edit cell, and stay in Magic for the next cell
proc draw::save {cell} {
    magic select top cell
    magic drc on
    magic drc check
    magic drc catchup
    set count [magic drc list count total]
    puts "$cell: DRC errors in Magic: $count"
    foreach {rule places} [magic drc listall why] {
        puts "  $rule"
    }
    file mkdir build/mag
    magic save build/mag/$cell
}

proc draw::finish {cell} {
    save $cell
    magic quit -noprompt
}
