# ============================================================================
# common.tcl  Procedures shared by the guard-ring check cases
# ============================================================================

namespace eval rings {}

# Value of a case setting, which must be one of the choices if any are given
proc rings::setting {name {choices {}}} {
    global env
    if {![info exists env($name)] || ($choices ne "" && $env($name) ni $choices)} {
        puts stderr "$name must be set[expr {$choices eq "" ? "" : " to one of: $choices"}]"
        exit 1
    }
    return $env($name)
}

# Load a built leaf as the edit cell and return its bounding box in um.
# File locks are turned off because a leaf that another Magic holds loads
# read-only, and every edit to it would then be dropped without an error.
proc rings::open {cell} {
    if {![file exists build/mag/$cell.mag]} {
        puts stderr "build/mag/$cell.mag is missing; run make layouts"
        exit 1
    }
    uplevel #0 {locking disable}
    uplevel #0 [list load build/mag/$cell -silent]
    if {[uplevel #0 [list cellname list writeable $cell]] ne "writeable"} {
        puts stderr "$cell loaded read-only"
        exit 1
    }
    return [bounds]
}

proc rings::bounds {} {
    uplevel #0 {select top cell}
    set values [uplevel #0 {box values}]
    uplevel #0 {select clear}
    return $values
}

proc rings::box {x1 y1 x2 y2} {
    uplevel #0 [list box values $x1 $y1 $x2 $y2]
}

# Erase the given layers, or all of them, inside a box
proc rings::erase {x1 y1 x2 y2 {layers {}}} {
    box $x1 $y1 $x2 $y2
    if {$layers eq ""} {
        uplevel #0 {erase}
    } else {
        uplevel #0 [list erase $layers]
    }
}

# Rename the labels inside a box, less those inside an inner box if one is
# given
proc rings::relabel {name outer {inner {}}} {
    box {*}$outer
    uplevel #0 {select area labels}
    if {$inner ne ""} {
        box {*}$inner
        uplevel #0 {select less area labels}
    }
    uplevel #0 [list setlabel text $name]
    uplevel #0 {select clear}
}

# Copy the whole edit cell to the right of itself, a gap apart
proc rings::double {gap} {
    lassign [bounds] x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    uplevel #0 {select area}
    uplevel #0 [list copy e [expr {$x2 - $x1 + $gap}]]
    uplevel #0 {select clear}
    return [list $x1 $y1 $x2 $y2]
}

# Load a leaf, place a copy 2 um to its right and return the left edge of
# the one that RING_ORDER picks (the first choice picks the original),
# followed by the leaf's bounding box
proc rings::pair {cell choices} {
    set order [setting RING_ORDER $choices]
    lassign [open $cell] x1 y1 x2 y2
    set gap 2.0
    double $gap
    set left [expr {$order eq [lindex $choices 0] ? $x1 : $x2 + $gap}]
    return [list $left $x1 $y1 $x2 $y2]
}

# Write the edit cell to the GDS file named by RING_GDS and leave Magic
# without saving, so that build/mag keeps the leaf as painted.
proc rings::write {} {
    uplevel #0 [list gds write [setting RING_GDS]]
    uplevel #0 {quit -noprompt}
}
