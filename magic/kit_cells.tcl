# ============================================================================
# kit_cells.tcl  Kit standard cells saved as layouts for the tilers
# ============================================================================

# Each cell in KIT_CELLS is read from the kit's GDS and saved as
# build/mag/CELL.mag. The cells stay read-only, so that their saved views
# point into the kit's GDS and Magic writes them back unchanged.

set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
if {![info exists env(KIT_CELLS)] || ![llength $env(KIT_CELLS)]} {
    puts "kit_cells: KIT_CELLS must name the cells to save"
    exit 1
}

drc off
gds readonly true
gds rescale false
gds read $library

file mkdir build/mag
foreach cell $env(KIT_CELLS) {
    if {[cellname list exists $cell] eq 0} {
        puts "kit_cells: $library holds no cell $cell"
        exit 1
    }
    load $cell -silent
    save build/mag/$cell
}
quit -noprompt
