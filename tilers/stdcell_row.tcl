# ============================================================================
# stdcell_row.tcl  Tiler of kit standard cells in routed rows
# ============================================================================

# The cells of one subcircuit of a hand-written netlist, flattened through
# the file's other subcircuits, fill the rows in the netlist's order. Every
# row has a routing channel above it. A pin rises on a Metal2 stub to a
# Metal3 trunk in its row's channel, and a net with pins in more than one
# row joins its trunks on a Metal4 connector of its own. The rails of the
# rows meet on a VDD strap and a VSS strap right of the rows.
#
# The kit's layouts are read-only views of its GDS, saved in build/mag by
# magic/kit_cells.tcl. The pins come from the kit's LEF and their order from
# the kit's SPICE netlist.

source [file join [file dirname [info script]] tile.tcl]
set tile::generator "the row tiler (tilers/stdcell_row.tcl)"

namespace eval stdcell_row {
    namespace path ::tcl::mathop

    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]

    # rows and tracks, in um
    variable height   3.78
    variable site     0.48
    variable step     0.24
    variable track    0.42
    variable rail     0.22
    variable eps      1e-6

    # A Magic via is 0.20 um wide, and metal reaches 0.005 um past it at
    # the sides and 0.045 um past it at the ends.
    variable half     0.10
    variable side     0.105
    variable endcap   0.145
    variable space    0.21
    variable m1space  0.18

    # A Metal3 trunk of 0.20 um needs 0.72 um of length for its 0.144 um2
    # (M3.d)
    variable shortest 0.72

    # Metal2 supply straps right of the rows, as gap, width and gap between
    variable strap    {0.36 0.60 0.36}

    variable kit_ports   {}
    variable macros      {}
    variable access      {}
    variable search_best {}
    variable search_cost Inf
}

# ------------------------------------------------------------- netlists ---
proc stdcell_row::read_lines {path} {
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n[ \t]*\+} $text " " text
    return [split $text \n]
}

# Whitespace-separated words, whatever quotes or braces they hold
proc stdcell_row::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Subcircuits of a netlist: name -> {ports {...} instances {{name nets cell} ...}}
proc stdcell_row::read_netlist {path} {
    set circuits [dict create]
    set inside ""
    foreach line [read_lines $path] {
        set line [words $line]
        if {![llength $line] || [string index [lindex $line 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            set inside [lindex $line 1]
            set ports [lmap word [lrange $line 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict set circuits $inside [dict create ports $ports instances {}]
        } elseif {$keyword eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            if {![string match -nocase x* $keyword]} {
                error "$path: $inside holds '[join $line]', but the tiler places only subcircuit instances"
            }
            set words [lmap word $line {
                if {[string first = $word] >= 0} continue
                set word
            }]
            set instances [dict get $circuits $inside instances]
            lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
            dict set circuits $inside instances $instances
        }
    }
    return $circuits
}

# pin order of the kit cells
proc stdcell_row::read_kit_ports {} {
    variable kit
    variable kit_ports
    foreach line [read_lines [file join $kit spice sg13g2_stdcell.spice]] {
        set line [words $line]
        if {[string tolower [lindex $line 0]] eq ".subckt"} {
            dict set kit_ports [lindex $line 1] [lrange $line 2 end]
        }
    }
}

# widths and Metal1 shapes of the kit cells
proc stdcell_row::read_macros {} {
    variable kit
    variable macros
    set macro ""
    set target ""
    set layer ""
    foreach line [read_lines [file join $kit lef sg13g2_stdcell.lef]] {
        set words [words [string map {; ""} $line]]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro [dict create width 0 pins {} obstructions {}]
            }
            SIZE {
                dict set macros $macro width [lindex $words 1]
            }
            PIN {
                set target [list pins [lindex $words 1]]
                dict set macros $macro {*}$target {}
            }
            OBS {
                set target obstructions
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$macro ne "" && $target ne "" && $layer eq "Metal1"} {
                    set rects [dict get $macros $macro {*}$target]
                    lappend rects [lrange $words 1 4]
                    dict set macros $macro {*}$target $rects
                }
            }
            END {
                if {[llength $words] == 1 && $target eq "obstructions"} {
                    set target ""
                } elseif {[llength $words] == 2 && $target eq [list pins [lindex $words 1]]} {
                    set target ""
                } elseif {[llength $words] == 2 && [lindex $words 1] eq $macro} {
                    set macro ""
                    set target ""
                }
            }
        }
    }
}

# Kit instances of CIRCUIT, each {name cell nets}, with the instances of the
# file's own subcircuits put in place. An inner instance Xb of Xa becomes
# Xa_b and an inner net N becomes a_N, while port nets take the nets of the
# instance.
proc stdcell_row::flatten {path circuits circuit {prefix ""} {map {}} {trail {}}} {
    variable kit_ports
    variable macros
    if {$circuit in $trail} {
        error "$path: $circuit holds itself through [join $trail { and }]"
    }
    set placed {}
    foreach instance [dict get $circuits $circuit instances] {
        lassign $instance name nets cell
        set name [expr {$prefix eq "" ? $name : "X${prefix}_[string range $name 1 end]"}]
        set nets [lmap net $nets {
            expr {[dict exists $map $net] ? [dict get $map $net] : ($prefix eq "" ? $net : "${prefix}_$net")}
        }]
        if {[dict exists $circuits $cell]} {
            set pins [dict get $circuits $cell ports]
        } elseif {[dict exists $macros $cell] && [dict exists $kit_ports $cell]} {
            set pins [dict get $kit_ports $cell]
        } else {
            error "$name in $circuit: $cell is neither a kit cell nor a subcircuit of $path"
        }
        if {[llength $nets] != [llength $pins]} {
            error "$name in $circuit: $cell has [llength $pins] pins, not [llength $nets]"
        }
        if {[dict exists $circuits $cell]} {
            set inner {}
            foreach pin $pins net $nets {
                dict set inner $pin $net
            }
            lappend placed {*}[flatten $path $circuits $cell [string range $name 1 end] $inner \
                                   [list {*}$trail $circuit]]
        } else {
            lappend placed [list $name $cell $nets]
        }
    }
    return $placed
}

# ------------------------------------------------------------------ rows ---
# The instances cut into ROWS runs in order, the widest run as narrow as
# can be, and the runs then as even as that allows. Returns the count of
# instances in each row.
proc stdcell_row::split_rows {widths rows} {
    variable site
    set units [lmap width $widths {expr {round($width / $site)}}]
    set count [llength $units]

    # narrowest widest row
    set low  [tcl::mathfunc::max {*}$units]
    set high [+ {*}$units]
    while {$low < $high} {
        set limit [/ [+ $low $high] 2]
        set used 1
        set sum 0
        foreach unit $units {
            if {$sum + $unit > $limit} {
                incr used
                set sum 0
            }
            incr sum $unit
        }
        if {$used <= $rows} {
            set high $limit
        } else {
            set low [+ $limit 1]
        }
    }

    # least sum of squares under that limit
    set best [dict create 0,0 {0 {}}]
    for {set row 1} {$row <= $rows} {incr row} {
        for {set end $row} {$end <= $count} {incr end} {
            set sum 0
            for {set start [- $end 1]} {$start >= $row - 1} {incr start -1} {
                incr sum [lindex $units $start]
                if {$sum > $low} {
                    break
                }
                if {![dict exists $best [- $row 1],$start]} {
                    continue
                }
                lassign [dict get $best [- $row 1],$start] cost sizes
                set cost [+ $cost [* $sum $sum]]
                if {![dict exists $best $row,$end] || $cost < [lindex [dict get $best $row,$end] 0]} {
                    dict set best $row,$end [list $cost [list {*}$sizes [- $end $start]]]
                }
            }
        }
    }
    return [lindex [dict get $best $rows,$count] 1]
}

# ------------------------------------------------------------ pin access ---
# spacing of two rectangles
proc stdcell_row::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# A Metal1 patch must touch or clear every shape of its own pin, and clear
# every other shape of the cell. It keeps half a spacing from the cell's
# sides, which is what the kit leaves for the neighbours' shapes.
proc stdcell_row::patch_clear {patch own others width} {
    variable m1space
    variable eps
    lassign $patch x1 y1 x2 y2
    if {$x1 < $m1space / 2 - $eps || $x2 > $width - $m1space / 2 + $eps} {
        return 0
    }
    foreach rect $own {
        set gap [distance $patch $rect]
        if {$gap > $eps && $gap < $m1space - $eps} {
            return 0
        }
    }
    foreach rect $others {
        if {[distance $patch $rect] < $m1space - $eps} {
            return 0
        }
    }
    return 1
}

# Places for a via on pin PIN of kit cell CELL, each {cost x y patch} in the
# cell's um. Columns lie on the half site, and each shape of the pin offers
# its lowest, middle and highest place. A column off the site grid costs 1
# and a Metal1 patch costs 2.
proc stdcell_row::places {cell pin} {
    variable macros
    variable step
    variable half
    variable side
    variable endcap
    variable eps
    set macro  [dict get $macros $cell]
    set width  [dict get $macro width]
    set own    [dict get $macro pins $pin]
    set others [dict get $macro obstructions]
    dict for {name rects} [dict get $macro pins] {
        if {$name ne $pin} {
            lappend others {*}$rects
        }
    }

    set found {}
    for {set k 1} {$k * $step < $width - $eps} {incr k} {
        set x [draw::snap [* $k $step]]
        foreach rect $own {
            lassign $rect x1 y1 x2 y2
            if {$x < $x1 - $eps || $x > $x2 + $eps} {
                continue
            }
            set middle [draw::snap [expr {($y1 + $y2) / 2.0}]]
            set tall [expr {$x - $side >= $x1 - $eps && $x + $side <= $x2 + $eps && $y2 - $y1 >= 2 * $endcap - $eps}]
            set wide [expr {$x - $endcap >= $x1 - $eps && $x + $endcap <= $x2 + $eps && $y2 - $y1 >= 2 * $side - $eps}]
            if {$tall || $wide} {
                set margin [expr {$tall ? $endcap : $side}]
                foreach y [lsort -unique -real [list [+ $y1 $margin] $middle [- $y2 $margin]]] {
                    lappend found [list [% $k 2] $x [draw::snap $y] {}]
                }
                continue
            }
            set ys [list $middle]
            if {$y2 - $y1 >= 2 * $half - $eps} {
                set ys [lsort -unique -real [list [+ $y1 $half] $middle [- $y2 $half]]]
            }
            foreach y $ys {
                set y [draw::snap $y]
                foreach patch [list [list [- $x $side] [- $y $endcap] [+ $x $side] [+ $y $endcap]] \
                                    [list [- $x $endcap] [- $y $side] [+ $x $endcap] [+ $y $side]]] {
                    if {[patch_clear $patch $own $others $width]} {
                        lappend found [list [+ 2 [% $k 2]] $x $y $patch]
                        break
                    }
                }
            }
        }
    }
    return $found
}

# Ways up from pin PIN of CELL, each {cost x y patch column shapes}, the
# shapes being the stub's Metal2 in the cell's um. A jogged stub runs along
# Metal2 to another column before it rises, so that two pins stacked in one
# column both reach the channel. A jog costs 3, and 1 more a half site.
proc stdcell_row::ways {cell pin jog} {
    variable macros
    variable height
    variable step
    variable half
    variable endcap
    variable eps
    set width [dict get $macros $cell width]
    set top   [+ $height 1]
    set found {}
    set highest {}
    foreach place [places $cell $pin] {
        lassign $place cost x y patch
        set key [list $cost $x]
        if {![dict exists $highest $key] || $y > [lindex [dict get $highest $key] 2]} {
            dict set highest $key $place
        }
        if {!$jog} {
            continue
        }
        for {set k -4} {$k <= 4} {incr k} {
            set column [draw::snap [+ $x [* $k $step]]]
            if {$k == 0 || $column < $step - $eps || $column > $width - $step + $eps} {
                continue
            }
            if {$k > 0} {
                set run [list [- $x $endcap] [- $y $half] [+ $column $half] [+ $y $half]]
            } else {
                set run [list [- $column $half] [- $y $half] [+ $x $endcap] [+ $y $half]]
            }
            set rise [list [- $column $half] [- $y $half] [+ $column $half] $top]
            lappend found [list [+ $cost 3 [expr {abs($k)}]] $x $y $patch $column [list $run $rise]]
        }
    }
    dict for {key place} $highest {
        lassign $place cost x y patch
        lappend found [list $cost $x $y $patch $x [list [list [- $x $half] [- $y $endcap] [+ $x $half] $top]]]
    }
    return [lsort -integer -index 0 $found]
}

# One way up for each pin in PINS of kit cell CELL, their Metal2 apart, at
# the least cost: a dict pin -> {x y patch column}. Jogs are tried only
# where straight stubs find no columns.
proc stdcell_row::pin_access {cell pins} {
    variable access
    variable search_best
    variable search_cost
    set key [list $cell [lsort $pins]]
    if {[dict exists $access $key]} {
        return [dict get $access $key]
    }
    foreach jog {0 1} {
        set options {}
        foreach pin $pins {
            set found [ways $cell $pin $jog]
            if {![llength $found]} {
                error "pin $pin of $cell offers no place for a via"
            }
            lappend options [list $pin $found]
        }
        set options [lsort -command {apply {{a b} {
            expr {[llength [lindex $a 1]] - [llength [lindex $b 1]]}
        }}} $options]
        set search_best {}
        set search_cost Inf
        search $options {} 0
        if {$search_best ne ""} {
            break
        }
    }
    if {$search_best eq ""} {
        error "the pins [join $pins {, }] of $cell find no columns to the channel"
    }
    set chosen {}
    foreach choice $search_best {
        lassign $choice pin way
        dict set chosen $pin [lrange $way 1 4]
    }
    dict set access $key $chosen
    return $chosen
}

# depth-first search, pruned on cost
proc stdcell_row::search {options taken cost} {
    variable search_best
    variable search_cost
    variable space
    variable eps
    if {$cost >= $search_cost} {
        return
    }
    if {![llength $options]} {
        set search_best $taken
        set search_cost $cost
        return
    }
    set rest [lassign $options first]
    lassign $first pin found
    foreach way $found {
        set free 1
        foreach other $taken {
            foreach mine [lindex $way 5] {
                foreach theirs [lindex $other 1 5] {
                    if {[distance $mine $theirs] < $space - $eps} {
                        set free 0
                        break
                    }
                }
            }
            if {!$free} {
                break
            }
        }
        if {$free} {
            search $rest [list {*}$taken [list $pin $way]] [+ $cost [lindex $way 0]]
        }
    }
}

# -------------------------------------------------------------- routing ---
# Left-edge assignment of intervals {key left right} to tracks: a dict
# key -> track, and the count of tracks
proc stdcell_row::left_edge {intervals} {
    variable space
    variable eps
    set ends {}
    set assigned {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval key left right
        set chosen [llength $ends]
        for {set number 0} {$number < [llength $ends]} {incr number} {
            if {[lindex $ends $number] + $space <= $left + $eps} {
                set chosen $number
                break
            }
        }
        if {$chosen == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set assigned $key $chosen
    }
    return [list $assigned [llength $ends]]
}

# ------------------------------------------------------------------ tile ---
proc stdcell_row::tile {cell args} {
    variable kit
    variable macros
    variable kit_ports
    variable height
    variable site
    variable track
    variable half
    variable endcap
    variable shortest
    variable strap
    variable rail
    variable eps

    # parameters
    if {[llength $args] != 3} {
        error "parameters are a netlist, a subcircuit and a row count, not '[join $args]'"
    }
    lassign $args path circuit rows
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    tile::whole rows $rows
    set circuits [read_netlist $path]
    if {![dict exists $circuits $circuit]} {
        error "$path holds no subcircuit $circuit"
    }
    read_kit_ports
    read_macros
    set ports [dict get $circuits $circuit ports]
    set placed [flatten $path $circuits $circuit]
    if {![llength $placed]} {
        error "$circuit in $path places no cell"
    }
    if {$rows > [llength $placed]} {
        error "$rows rows for [llength $placed] cells would leave a row empty"
    }
    foreach kind [lsort -unique [lmap entry $placed {lindex $entry 1}]] {
        if {![file exists build/mag/$kind.mag]} {
            error "no layout build/mag/$kind.mag (magic/kit_cells.tcl saves the kit's cells)"
        }
    }

    # supply nets, one of each
    set supplies {}
    foreach entry $placed {
        lassign $entry name kind nets
        foreach pin [dict get $kit_ports $kind] net $nets {
            if {$pin in {VDD VSS}} {
                dict lappend supplies $pin $net
            }
        }
    }
    foreach pin {VDD VSS} {
        set nets [lsort -unique [dict get $supplies $pin]]
        if {[llength $nets] != 1} {
            error "the cells' $pin pins are on [join $nets { and }], not on one net"
        }
        dict set supplies $pin [lindex $nets 0]
    }
    set power [dict values $supplies]

    # pins of every signal net
    set pins_of [dict create]
    foreach entry $placed {
        lassign $entry name kind nets
        foreach pin [dict get $kit_ports $kind] net $nets {
            if {$pin in {VDD VSS}} {
                continue
            }
            if {$net in $power} {
                error "$name: pin $pin is on the supply net $net, which the tiler does not route"
            }
            dict lappend pins_of $net [list $name $pin]
        }
    }
    foreach port $ports {
        if {$port ni $power && ![dict exists $pins_of $port]} {
            error "port $port of $circuit reaches no cell"
        }
    }
    set routed [dict keys [dict filter $pins_of script {net pins} {
        expr {[llength $pins] > 1 || $net in $ports}
    }]]

    # rows in the netlist's order
    set widths [lmap entry $placed {dict get $macros [lindex $entry 1] width}]
    set sizes [split_rows $widths $rows]
    set row_of {}
    set row_x {}
    set row_width {}
    set index 0
    foreach size $sizes {
        set x 0
        for {set n 0} {$n < $size} {incr n} {
            lassign [lindex $placed $index] name kind nets
            dict set row_of $name [llength $row_width]
            dict set row_x $name $x
            set x [+ $x [lindex $widths $index]]
            incr index
        }
        lappend row_width $x
    }
    set width [tcl::mathfunc::max {*}$row_width]

    # stubs: {net row column y patch x} with x in the tile and y in the row
    set stubs {}
    foreach entry $placed {
        lassign $entry name kind nets
        set wanted {}
        foreach pin [dict get $kit_ports $kind] net $nets {
            if {$net in $routed} {
                dict set wanted $pin $net
            }
        }
        if {![dict size $wanted]} {
            continue
        }
        set chosen [pin_access $kind [dict keys $wanted]]
        set x0 [dict get $row_x $name]
        dict for {pin net} $wanted {
            lassign [dict get $chosen $pin] x y patch column
            if {$patch ne ""} {
                lassign $patch px1 py1 px2 py2
                set patch [list [+ $x0 $px1] $py1 [+ $x0 $px2] $py2]
            }
            lappend stubs [list $net [dict get $row_of $name] [draw::snap [+ $x0 $column]] $y $patch \
                               [draw::snap [+ $x0 $x]]]
        }
    }

    # columns of each net in each row
    set columns [dict create]
    foreach stub $stubs {
        lassign $stub net row x
        dict lappend columns $net $row $x
    }

    # Metal4 connectors near the middle of their pins
    set connectors [dict create]
    set taken {}
    set last [expr {int(floor(($width - $eps) / $site))}]
    foreach net $routed {
        set spread [dict get $columns $net]
        set rows_used [lsort -unique -integer [lmap {row x} $spread {set row}]]
        if {[llength $rows_used] < 2} {
            continue
        }
        set xs [lsort -real [lmap {row x} $spread {set x}]]
        set middle [lindex $xs [/ [llength $xs] 2]]
        set best {}
        for {set k 1} {$k < $last} {incr k} {
            if {$k in $taken} {
                continue
            }
            if {$best eq "" || abs($k * $site - $middle) < abs($best * $site - $middle)} {
                set best $k
            }
        }
        if {$best eq ""} {
            error "no free column for the connector of $net in a row of $width um"
        }
        lappend taken $best
        dict set connectors $net [list [draw::snap [* $best $site]] $rows_used]
    }

    # trunks: one interval for each net in each channel it uses. A port's
    # trunk runs to the left edge in the row of its leftmost pin.
    set trunks [dict create]
    set edge_rows [dict create]
    foreach net $routed {
        set spread [dict get $columns $net]
        set edge_row -1
        if {$net in $ports} {
            set edge_row [lindex [lsort -real -index 1 [lmap {row x} $spread {list $row $x}]] 0 0]
            dict set edge_rows $net $edge_row
        }
        set by_row [dict create]
        foreach {row x} $spread {
            dict lappend by_row $row $x
        }
        if {[dict exists $connectors $net]} {
            set x4 [lindex [dict get $connectors $net] 0]
            foreach row [dict keys $by_row] {
                dict lappend by_row $row $x4
            }
        }
        dict for {row xs} $by_row {
            set left  [- [tcl::mathfunc::min {*}$xs] $endcap]
            set right [+ [tcl::mathfunc::max {*}$xs] $endcap]
            if {$row == $edge_row} {
                set left 0
            }
            if {$right - $left < $shortest} {
                set right [+ $left $shortest]
            }
            dict lappend trunks $row [list $net [draw::snap $left] [draw::snap $right]]
        }
    }

    # Tracks from the row's VDD rail up. The next row stands a track above
    # the last and at least two above the rail, which keeps its substrate
    # tie clear of this row's n-well.
    set row_y {}
    set track_of {}
    set y 0
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y $y
        set intervals [expr {[dict exists $trunks $row] ? [dict get $trunks $row] : {}}]
        lassign [left_edge $intervals] assigned count
        dict for {net number} $assigned {
            dict set track_of $row $net [draw::snap [+ $y $height [* $number $track]]]
        }
        lappend channels $count
        set y [+ $y $height [* [expr {max($count, 2)}] $track]]
    }

    # cells
    tile::begin $cell
    foreach entry $placed {
        lassign $entry name kind nets
        set row [dict get $row_of $name]
        draw::box 0 0 0 0
        draw::magic getcell $kind child 0 0 parent [dict get $row_x $name] [lindex $row_y $row]
        draw::magic identify $name
        lappend tile::lines "$name [join $nets] $kind"
    }

    # stubs
    set patches 0
    set jogs    0
    foreach stub $stubs {
        lassign $stub net row column y patch x
        set base [lindex $row_y $row]
        set y [+ $base $y]
        set top [dict get $track_of $row $net]
        if {$patch ne ""} {
            lassign $patch px1 py1 px2 py2
            draw::paint m1 $px1 [+ $base $py1] $px2 [+ $base $py2]
            incr patches
        }
        if {$column != $x} {
            incr jogs
        }
        if {$column > $x} {
            draw::paint m2 [- $x $endcap] [- $y $half] [+ $column $half] [+ $y $half]
            draw::paint m2 [- $column $half] [- $y $half] [+ $column $half] [+ $top $endcap]
        } elseif {$column < $x} {
            draw::paint m2 [- $column $half] [- $y $half] [+ $x $endcap] [+ $y $half]
            draw::paint m2 [- $column $half] [- $y $half] [+ $column $half] [+ $top $endcap]
        } else {
            draw::paint m2 [- $x $half] [- $y $endcap] [+ $x $half] [+ $top $endcap]
        }
        tile::via via1 $x $y
        tile::via via2 $column $top
    }

    # trunks
    dict for {row intervals} $trunks {
        foreach interval $intervals {
            lassign $interval net left right
            set y [dict get $track_of $row $net]
            draw::paint m3 $left [- $y $half] $right [+ $y $half]
        }
    }

    # connectors
    dict for {net connector} $connectors {
        lassign $connector x rows_used
        set ys [lmap row $rows_used {dict get $track_of $row $net}]
        draw::paint m4 [- $x $half] [- [lindex $ys 0] $endcap] [+ $x $half] [+ [lindex $ys end] $endcap]
        foreach y $ys {
            tile::via via3 $x $y
        }
    }

    # supply straps
    lassign $strap gap strap_width between
    set vdd_left  [+ $width $gap]
    set vdd_right [+ $vdd_left $strap_width]
    set vss_left  [+ $vdd_right $between]
    set vss_right [+ $vss_left $strap_width]
    set vdd_x [expr {($vdd_left + $vdd_right) / 2.0}]
    set vss_x [expr {($vss_left + $vss_right) / 2.0}]
    set bottom [- [lindex $row_y 0] $rail]
    set top    [+ [lindex $row_y end] $height $rail]
    foreach row_bottom $row_y row_end $row_width {
        set row_top [+ $row_bottom $height]
        draw::paint m1 $row_end [- $row_top $rail] $vdd_right [+ $row_top $rail]
        draw::paint m1 $row_end [- $row_bottom $rail] $vss_right [+ $row_bottom $rail]
        tile::via via1 $vdd_x $row_top
        tile::via via1 $vss_x $row_bottom
    }

    # ports in the subcircuit's order
    foreach port $ports {
        if {$port eq [dict get $supplies VDD]} {
            draw::port $port m2 $vdd_left $bottom $vdd_right $top power
        } elseif {$port eq [dict get $supplies VSS]} {
            draw::port $port m2 $vss_left $bottom $vss_right $top ground
        } else {
            set y [dict get $track_of [dict get $edge_rows $port] $port]
            draw::port $port m3 0 [- $y $half] $track [+ $y $half]
        }
    }

    draw::magic select top cell
    lassign [draw::magic box values] x1 y1 x2 y2
    puts [format "%s: rows of %s um, tracks %s, %d stubs, %d patches, %d jogs, %d connectors" \
              $cell [join [lmap value $row_width {format %.2f $value}] { }] [join $channels { }] \
              [llength $stubs] $patches $jogs [dict size $connectors]]
    puts [format "%s: %.2f x %.2f um, %.1f um2" $cell [- $x2 $x1] [- $y2 $y1] [expr {($x2 - $x1) * ($y2 - $y1)}]]

    set title [expr {$rows == 1 ? "one row" : "$rows rows"}]
    tile::write_netlist $cell "$circuit of [file tail $path] in $title of kit cells" $ports \
        [list [file join $kit spice sg13g2_stdcell.spice]]
    draw::save $cell
}

tile::run stdcell_row
