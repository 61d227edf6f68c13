# ============================================================================
# ring_wrap.tcl  Tiler of a guard ring sized to its contents
# ============================================================================

# One instance of a built cell sits in the clear window of a ring painted by
# ring::p or ring::n, the clearance from the window's edge on every side.
# Every port of the contents is labelled again in the wrapper at the same
# place, and the ring's ties follow. A tie that shares its name with a port
# of the contents shares its index too, so the wrapper has one port of that
# name even where the two pieces meet only at the level above.

source [file join [file dirname [info script]] tile.tcl]
source [file join [file dirname [info script]] .. leaves guard_ring.tcl]
set tile::generator "the ring tiler (tilers/ring_wrap.tcl)"

namespace eval ring_wrap {
    namespace path ::tcl::mathop

    # Least clearance of each kind, from the window's edge to the contents'
    # box, in um. The tiler does not look into its contents, so each value
    # covers the worst case. For p that is an n-well of the contents at its
    # edge. No metal joins it to the ring's n-well in the tile, so the kit's
    # deck takes the two for different nets and asks NW.b1 rather than NW.b
    # (0.62). For n it is Metal1 wider than 10 um along the p+ tap (M1.f).
    variable least {p 1.80 n 0.60}
    variable ties  {p {VDD} n {VSS VDD}}
    variable names {p "an N-tap guard ring" n "an isolated P-tap guard ring"}
}

# -------------------------------------------------------------- contents ---
proc ring_wrap::clearance {kind value} {
    variable least
    if {![string is double -strict $value] || $value < 0} {
        error "clearance must be a number of um from 0 up, not '$value'"
    }
    set floor [dict get $least $kind]
    if {$value < $floor - 1e-9} {
        error "kind $kind needs a clearance of at least $floor um, not $value"
    }
    return [ceiling $value]
}

# Round up to the drawing grid
proc ring_wrap::ceiling {value} {
    set grid $draw::grid
    return [draw::snap [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# The contents' netlist: a tile's from build/tiles, a leaf's from leaves,
# as a path from build/tiles
proc ring_wrap::netlist {contents} {
    if {[file exists build/tiles/$contents.spice]} {
        return [list build/tiles/$contents.spice $contents.spice]
    }
    if {[file exists leaves/$contents.spice]} {
        return [list leaves/$contents.spice ../../leaves/$contents.spice]
    }
    error "no netlist of $contents in build/tiles or leaves"
}

# Ports of the subcircuit CELL in a netlist
proc ring_wrap::subckt_ports {path cell} {
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$path holds no subcircuit $cell"
}

# Port labels of a built layout, read from its .mag file in port order:
# each {index name layer x1 y1 x2 y2 use class}, in um
proc ring_wrap::labels {contents} {
    set in [open build/mag/$contents.mag]
    set lines [split [read $in] \n]
    close $in

    # one file unit in um, from the file's scale and Magic's lambda
    draw::magic box values 0 0 1l 1l
    set lambda [lindex [draw::magic box values] 2]
    set unit $lambda

    set label {}
    set found {}
    foreach line $lines {
        switch -- [lindex $line 0] {
            magscale {
                set unit [expr {$lambda * [lindex $line 1] / double([lindex $line 2])}]
            }
            rlabel - flabel {
                set fields [lrange $line 1 end]
                if {[lindex $fields 1] eq "s"} {
                    set fields [lreplace $fields 1 1]
                }
                set corners [lmap value [lrange $fields 1 4] {draw::snap [expr {$value * $unit}]}]
                set label [list [lindex $line end] [lindex $fields 0] {*}$corners]
            }
            port {
                if {$label eq ""} {
                    error "build/mag/$contents.mag: a port line follows no label"
                }
                lassign [lrange $line 1 end] index directions use class
                if {$use eq ""} {
                    set use default
                }
                if {$class eq ""} {
                    set class default
                }
                lappend found [list $index {*}$label $use $class]
                set label {}
            }
            default {
                set label {}
            }
        }
    }
    if {![llength $found]} {
        error "build/mag/$contents.mag has no ports"
    }
    return [lsort -integer -index 0 $found]
}

# Port names in index order, once each
proc ring_wrap::port_names {labels} {
    set names {}
    foreach label $labels {
        set name [lindex $label 1]
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# -------------------------------------------------------------- wrapper ---
# A port label of the contents, moved by dx dy, with the layer painted
# under it
proc ring_wrap::relabel {label dx dy} {
    lassign $label index name layer x1 y1 x2 y2 use class
    set x1 [+ $x1 $dx]
    set y1 [+ $y1 $dy]
    set x2 [+ $x2 $dx]
    set y2 [+ $y2 $dy]
    if {$x2 > $x1 && $y2 > $y1} {
        draw::paint $layer $x1 $y1 $x2 $y2
    }
    draw::label $name $layer $x1 $y1 $x2 $y2
    draw::magic port make $index
    if {$use ne "default"} {
        draw::magic port use $use
    }
    if {$class ne "default"} {
        draw::magic port class $class
    }
}

proc ring_wrap::tile {cell contents kind {clearance ""}} {
    variable least
    variable ties
    variable names

    # parameters
    if {![dict exists $least $kind]} {
        error "kind must be p or n, not '$kind'"
    }
    if {$clearance eq ""} {
        set clearance [dict get $least $kind]
    }
    set clearance [clearance $kind $clearance]
    if {$contents eq $cell} {
        error "$cell cannot hold itself"
    }
    if {![file exists build/mag/$contents.mag]} {
        error "no layout build/mag/$contents.mag"
    }
    lassign [netlist $contents] netlist include
    set labels [labels $contents]
    set ports  [port_names $labels]
    set called [subckt_ports $netlist $contents]
    if {$called ne $ports} {
        error "ports of build/mag/$contents.mag ($ports) differ from those of $netlist ($called)"
    }

    # contents' box in its own um
    draw::magic load build/mag/$contents -silent
    draw::magic select top cell
    lassign [draw::magic box values] left bottom right top
    draw::magic select clear

    # outer size: the contents' box, the clearance and the band on each side
    set band  [ring::band $kind]
    set inset [+ $band $clearance]
    set width  [ceiling [+ [- $right $left] [* 2 $inset]]]
    set height [ceiling [+ [- $top $bottom] [* 2 $inset]]]

    tile::begin $cell
    set dx [draw::snap [- $inset $left]]
    set dy [draw::snap [- $inset $bottom]]
    draw::magic box values 0 0 0 0
    draw::magic getcell $contents child 0 0 parent $dx $dy
    lappend tile::lines "XC [join $ports] $contents"

    foreach label $labels {
        relabel $label $dx $dy
    }
    set count [tcl::mathfunc::max {*}[lmap label $labels {lindex $label 0}]]

    # Ring and its ties. A tie named like a port of the contents takes that
    # port's index, and the other ties follow in order.
    set draw::ports $count
    ring::$kind $width $height
    set given [+ $count 1]
    set next  $given
    set wrapper $ports
    foreach tie [dict get $ties $kind] {
        set match [lsearch -exact -index 1 $labels $tie]
        if {$match >= 0} {
            set index [lindex $labels $match 0]
        } else {
            set index $next
            incr next
            lappend wrapper $tie
        }
        if {$index != $given} {
            draw::magic port $given index $index
        }
        incr given
    }
    set draw::ports [- $next 1]

    lassign [ring::window $kind $width $height] x1 y1 x2 y2
    puts [format "%s: %s x %s um, window %s %s %s %s, contents at %s %s, clearance %s um" \
              $cell $width $height $x1 $y1 $x2 $y2 $dx $dy $clearance]

    tile::write_netlist $cell "$contents in [dict get $names $kind]" $wrapper [list $include]
    draw::save $cell
}

tile::run ring_wrap
