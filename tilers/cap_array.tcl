# ============================================================================
# cap_array.tcl  Tiler of the common-centroid MiM capacitor array
# ============================================================================

# Rows x columns of cap_unit, the outer ring of them dummies. The inner
# units hold two capacitors with a common bottom plate: C_s (top plate S),
# split units placed point-symmetric about the centre next to one routing
# channel, and C_H (top plate H), the rest. Units sit 0.24 um apart (M1.e),
# so that no Metal1 shield is wider than the 30 um that Slt.c allows without
# slits, and Metal1 bridges join the shields into one VSS plate.
#
# C_H plates are joined on TopMetal1 across the gaps between them. S leaves
# on a TopMetal2 strap in the gap right of the C_s column and H on one in
# the gap left of it, so neither strap runs over a plate of the other
# capacitor, and no C_H bridge crosses the S channel where its strap runs.
# The bottom plates form one Metal5 sheet (BOT). The dummies' top plates
# are bridged on TopMetal1 and tied to BOT through TopVia1 at the left and
# right edges, 1.12 um clear of the nearest MiM contact.

source [file join [file dirname [info script]] tile.tcl]
set tile::generator "the capacitor-array tiler (tilers/cap_array.tcl)"

namespace eval cap_array {
    namespace path ::tcl::mathop

    # unit outline and its plates, in the unit's own um
    variable side    7.80
    variable gap     0.24
    variable plate   {1.10 6.70}
    variable bottom  {0.30 7.50}
    variable centre  3.90

    # widths of the joining metal
    variable bridge  2.00
    variable shield  1.80
    variable strap   2.00
    variable via6    1.90

    # dummy tie: TopMetal1 from the edge, TopVia1 at 0.32 to 0.94 um
    variable margin  0.96
    variable via5    {0.32 0.94}
}

proc cap_array::pitch {} {
    variable side
    variable gap
    return [+ $side $gap]
}

# Lower-left corner of the unit in column j and row i of the whole array
proc cap_array::corner {j i} {
    variable margin
    set pitch [pitch]
    return [list [+ $margin [* $j $pitch]] [* $i $pitch]]
}

# ---------------------------------------------------------------- layout ---
# Inner units of C_s as {column row}, point-symmetric about the centre of
# the inner columns x rows, in the column left of the S channel or, for an
# even column count, on both sides of it
proc cap_array::sampling_units {columns rows split} {
    set odd_columns [% $columns 2]
    set left  [expr {$odd_columns ? ($columns - 1) / 2 : $columns / 2 - 1}]
    set right [+ $left 1]
    set units {}
    if {$odd_columns && $rows % 2} {
        set middle [/ [- $rows 1] 2]
        if {$split % 2} {
            lappend units [list $left $middle]
        }
        for {set step 1} {[llength $units] < $split} {incr step} {
            lappend units [list $left [- $middle $step]] [list $left [+ $middle $step]]
        }
    } elseif {$odd_columns} {
        if {$split % 2} {
            error "an odd split needs an odd count of inner rows and columns, not $rows x $columns"
        }
        for {set step 0} {[llength $units] < $split} {incr step} {
            lappend units [list $left [- [/ $rows 2] 1 $step]] [list $left [+ [/ $rows 2] $step]]
        }
    } else {
        if {$split % 2} {
            error "an odd split needs an odd count of inner rows and columns, not $rows x $columns"
        }
        set base [/ [- $rows 1] 2]
        foreach offset {0 -1 1 -2 2 -3 3 -4 4 -5 5 -6 6 -7 7 -8 8} {
            if {[llength $units] >= $split} {
                break
            }
            set row [+ $base $offset]
            lappend units [list $left $row] [list $right [- $rows 1 $row]]
        }
        if {[llength $units] < $split} {
            error "split $split is too large for the tiler's placement of C_s"
        }
    }
    return [list $left $units]
}

# Every inner unit of C_H must reach the H strap through TopMetal1 bridges
# that keep out of the S channel above its lowest C_s unit
proc cap_array::reached {columns rows left low kinds} {
    set queue [list [list $left 0]]
    set seen  [dict create [list $left 0] 1]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        lassign $here column row
        foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
            set next [list [+ $column $dc] [+ $row $dr]]
            lassign $next c r
            if {$c < 0 || $r < 0 || $c >= $columns || $r >= $rows || [dict exists $seen $next]} {
                continue
            }
            if {[dict get $kinds $next] ne "H"} {
                continue
            }
            if {$dr == 0 && min($c, $column) == $left && $r >= $low} {
                continue
            }
            dict set seen $next 1
            lappend queue $next
        }
    }
    return [dict size $seen]
}

# TopMetal1 bridge between two plates that meet across a gap
proc cap_array::bridge {j i direction} {
    variable plate
    variable centre
    variable bridge
    lassign [corner $j $i] x y
    set half [/ $bridge 2.0]
    if {$direction eq "x"} {
        draw::paint m6 [+ $x [lindex $plate 1]] [- [+ $y $centre] $half] \
            [+ $x [pitch] [lindex $plate 0]] [+ $y $centre $half]
    } else {
        draw::paint m6 [- [+ $x $centre] $half] [+ $y [lindex $plate 1]] \
            [+ $x $centre $half] [+ $y [pitch] [lindex $plate 0]]
    }
}

# Metal1 bridges from the unit's shield to its right and upper neighbours
proc cap_array::shields {j i columns rows} {
    variable side
    variable centre
    variable shield
    lassign [corner $j $i] x y
    set half [/ $shield 2.0]
    if {$j + 1 < $columns} {
        draw::paint m1 [+ $x $side] [- [+ $y $centre] $half] [+ $x [pitch]] [+ $y $centre $half]
    }
    if {$i + 1 < $rows} {
        draw::paint m1 [- [+ $x $centre] $half] [+ $y $side] [+ $x $centre $half] [+ $y [pitch]]
    }
}

# TopVia2 on the plate of unit j i, and a TopMetal2 pad from it to x
proc cap_array::pad {j i x_to} {
    variable centre
    variable strap
    variable via6
    lassign [corner $j $i] x y
    set cx [+ $x $centre]
    set cy [+ $y $centre]
    set half [/ $strap 2.0]
    draw::paint m7 [expr {min($cx - $half, $x_to)}] [- $cy $half] [expr {max($cx + $half, $x_to)}] [+ $cy $half]
    set half [/ $via6 2.0]
    draw::paint via6 [- $cx $half] [- $cy $half] [+ $cx $half] [+ $cy $half]
}

# Dummy top plate of unit j i down to the Metal5 sheet at the left or right
# edge of the array
proc cap_array::tie {j i side_name width} {
    variable plate
    variable centre
    variable bridge
    variable via5
    lassign [corner $j $i] x y
    set half [/ $bridge 2.0]
    set cy [+ $y $centre]
    lassign $via5 v1 v2
    if {$side_name eq "left"} {
        draw::paint m6 0 [- $cy $half] [+ $x [lindex $plate 0]] [+ $cy $half]
        draw::paint via5 $v1 [- $cy 0.31] $v2 [+ $cy 0.31]
    } else {
        draw::paint m6 [+ $x [lindex $plate 1]] [- $cy $half] $width [+ $cy $half]
        draw::paint via5 [- $width $v2] [- $cy 0.31] [- $width $v1] [+ $cy 0.31]
    }
}

# ------------------------------------------------------------- cap_array ---
proc cap_array::tile {cell rows columns split} {
    variable side
    variable gap
    variable plate
    variable bottom
    variable strap
    variable margin
    foreach {name value} [list rows $rows columns $columns split $split] {
        tile::whole $name $value
    }
    set inner_rows    [- $rows 2]
    set inner_columns [- $columns 2]
    if {$inner_rows < 3 || $inner_columns < 3} {
        error "rows and columns must be at least 5, so that a dummy ring leaves 3 x 3 units inside, not $rows x $columns"
    }
    if {$split >= $inner_rows * $inner_columns} {
        error "split $split leaves no C_H unit in $inner_rows x $inner_columns inner units"
    }

    # kinds of the inner units, and their connections
    lassign [sampling_units $inner_columns $inner_rows $split] left units
    set kinds [dict create]
    for {set c 0} {$c < $inner_columns} {incr c} {
        for {set r 0} {$r < $inner_rows} {incr r} {
            dict set kinds [list $c $r] H
        }
    }
    foreach unit $units {
        if {[lindex $unit 1] < 0 || [lindex $unit 1] >= $inner_rows} {
            error "split $split does not fit the C_s column of $inner_rows inner rows"
        }
        dict set kinds $unit S
    }
    set low [tcl::mathfunc::min {*}[lmap unit $units {lindex $unit 1}]]
    if {[dict get $kinds [list $left 0]] ne "H"} {
        error "split $split reaches the bottom inner row, where the H strap lands"
    }
    set held [expr {$inner_rows * $inner_columns - $split}]
    if {[reached $inner_columns $inner_rows $left $low $kinds] != $held} {
        error "some C_H units of a $rows x $columns array with split $split cannot reach the H strap"
    }

    tile::begin $cell
    set pitch  [pitch]
    set width  [- [+ [* 2 $margin] [* $columns $pitch]] $gap]
    set height [- [* $rows $pitch] $gap]

    # units
    set count [dict create S 0 H 0 D 0]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set inner [list [- $j 1] [- $i 1]]
            set kind [expr {[dict exists $kinds $inner] ? [dict get $kinds $inner] : "D"}]
            dict incr count $kind
            set top [dict get {S S H H D BOT} $kind]
            lassign [corner $j $i] x y
            tile::place cap_unit $x $y 0 X$kind[dict get $count $kind] [list $top BOT VSS]
            dict set kinds [list full $j $i] $kind
            shields $j $i $columns $rows
        }
    }

    # TopMetal1 bridges of C_H and of the dummy ring
    set s_column [+ $left 1]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set kind [dict get $kinds [list full $j $i]]
            if {$j + 1 < $columns && $kind eq [dict get $kinds [list full [+ $j 1] $i]] && $kind ne "S"} {
                set s_channel [expr {$j == $s_column && $i > $low}]
                set h_channel [expr {$j + 1 == $s_column && $i == 0}]
                if {!$s_channel && !$h_channel} {
                    bridge $j $i x
                }
            }
            if {$i + 1 < $rows && $kind eq [dict get $kinds [list full $j [+ $i 1]]] && $kind ne "S"} {
                bridge $j $i y
            }
        }
    }

    # C_s pads and the S strap to the top edge
    lassign [corner $s_column 0] x0
    set s_x [+ $x0 $side [/ $gap 2.0]]
    set half [/ $strap 2.0]
    foreach unit $units {
        lassign $unit c r
        pad [+ $c 1] [+ $r 1] [expr {$c == $left ? $s_x + $half : $s_x - $half}]
    }
    lassign [corner $s_column [+ $low 1]] x y
    draw::paint m7 [- $s_x $half] [+ $y [lindex $plate 0]] [+ $s_x $half] $height

    # H pad on the lowest unit of the C_s column and its strap to the bottom
    set h_x [- $x0 [/ $gap 2.0]]
    pad $s_column 1 [- $h_x $half]
    lassign [corner $s_column 1] x y
    draw::paint m7 [- $h_x $half] 0 [+ $h_x $half] [+ $y [lindex $plate 1]]

    # bottom-plate sheet and the dummy ties at both edges
    draw::paint m5 0.22 [lindex $bottom 0] [- $width 0.22] [- $height [- $side [lindex $bottom 1]]]
    set middle [/ $rows 2]
    tie 0 $middle left $width
    tie [- $columns 1] $middle right $width

    # ports
    draw::port S m7 [- $s_x $half] [- $height $strap] [+ $s_x $half] $height
    draw::port H m7 [- $h_x $half] 0 [+ $h_x $half] $strap
    lassign [corner 0 0] x y
    draw::port BOT m5 [+ $x [lindex $bottom 0]] [+ $y [lindex $plate 1]] [+ $x 0.80] [+ $y $side]
    draw::port VSS m1 $x $y [+ $x $side] [+ $y 0.50] ground

    tile::write_netlist $cell "$rows x $columns MiM array, C_s of $split units" {S H BOT VSS}
    draw::save $cell
}

tile::run cap_array
