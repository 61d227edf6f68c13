# ============================================================================
# gds.tcl  Writes the GDS of one built layout
# ============================================================================

set cell $env(CELL)
addpath build/mag
load build/mag/$cell -silent
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
