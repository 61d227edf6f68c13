# ============================================================================
# cap_unit.tcl  Painter of the unit MiM capacitor over its shield
# ============================================================================

# Units abut on a 7.8 um pitch: the shields merge, and the bottom plates
# keep 0.6 um apart unless a tiler bridges them.
set pitch 7.80
set side  6.00
set low   [expr {($pitch - $side) / 2.0}]
set high  [expr {$low + $side}]

draw::begin cap_unit

# shield, tied to the substrate along the bottom edge
draw::paint m1  0    0    $pitch $pitch
draw::paint psd 0.20 0.20 [expr {$pitch - 0.20}] 0.50
draw::cuts  psc 0.27 0.27 [expr {$pitch - 0.27}] 0.43

# bottom plate, MiM, contact and top plate
draw::paint m5     [expr {$low - 0.60}]  [expr {$low - 0.60}]  [expr {$high + 0.60}] [expr {$high + 0.60}]
draw::paint mimcap $low                  $low                  $high                  $high
draw::paint mimcc  [expr {$low + 0.20}]  [expr {$low + 0.20}]  [expr {$high - 0.20}] [expr {$high - 0.20}]
draw::paint m6     [expr {$low + 0.20}]  [expr {$low + 0.20}]  [expr {$high - 0.20}] [expr {$high - 0.20}]

draw::port TOP m6 [expr {$low + 0.20}] [expr {$low + 0.20}] [expr {$high - 0.20}] [expr {$high - 0.20}]
draw::port BOT m5 [expr {$low - 0.60}] [expr {$low - 0.60}] [expr {$low - 0.10}]  [expr {$high + 0.60}]
draw::port VSS m1 0 0 $pitch $pitch ground

draw::finish cap_unit
