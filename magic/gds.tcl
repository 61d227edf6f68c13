# ============================================================================
# gds.tcl  Writes the GDS of one built layout
# ============================================================================

set cell   $env(CELL)
set folder [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
addpath build/mag
load build/mag/$cell -silent
file mkdir $folder
gds write $folder/$cell.gds
quit -noprompt
