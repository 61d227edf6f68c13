# ============================================================================
# rectifier_stage.tcl  Painter of one envelope-detector rectifier stage
# ============================================================================

# IN enters at the left edge and OUT leaves at the right edge on the same
# Metal2 track, so that stages abut into a ladder.
set width  8.70
set track  {4.00 4.20}
lassign $track track_low track_high

# stack from OUT up to the top plate, {left bottom}
set stack_x 2.20
set stack_y 1.52

draw::begin rectifier_stage

# substrate tie under the ground rail
draw::paint psd 0    0    $width        0.30
draw::cuts  psc 0.17 0.07 [expr {$width - 0.17}] 0.23
draw::paint m1  0    0    $width        0.30

# diode: drain and gate on the left, source on the right
draw::paint ndiff 0.40 0.80 2.08 2.80
draw::paint poly  0.74 0.62 1.74 3.17
draw::cuts  ndc   0.47 0.87 0.63 2.73
draw::cuts  ndc   1.85 0.87 2.01 2.73
draw::cuts  pc    1.16 2.94 1.32 3.10 x

# gate to drain, and the drain up to the IN track
draw::paint m1   0.47 2.92 1.37 3.12
draw::paint m1   0.47 2.70 0.63 $track_high
draw::paint m1   0.41 [expr {$track_low - 0.09}] 0.69 [expr {$track_high + 0.09}]
draw::paint via1 0.45 $track_low 0.65 $track_high
draw::paint m2   0    $track_low 0.74 $track_high

# source to the foot of the stack
draw::paint m1 1.85 [expr {$stack_y + 0.12}] [expr {$stack_x + 0.50}] [expr {$stack_y + 0.50}]

# stack from Metal1 to TopMetal1, centred under the TopVia1 pad
set cx [expr {$stack_x + 0.21}]
set cy [expr {$stack_y + 0.21}]
foreach {via metal} {via1 m1 via2 m2 via3 m3 via4 m4} {
    draw::paint $metal [expr {$cx - 0.09}] [expr {$cy - 0.09}] [expr {$cx + 0.29}] [expr {$cy + 0.29}]
    draw::paint $via   $cx                 $cy                 [expr {$cx + 0.20}] [expr {$cy + 0.20}]
}
draw::paint m5   $stack_x $stack_y [expr {$stack_x + 0.78}] [expr {$stack_y + 0.62}]
draw::paint via5 $stack_x $stack_y [expr {$stack_x + 0.62}] [expr {$stack_y + 0.62}]

# OUT from the stack to the right edge on Metal2
draw::paint m2 [expr {$cx - 0.09}] [expr {$cy - 0.09}] [expr {$cx + 0.29}] $track_high
draw::paint m2 [expr {$cx - 0.09}] $track_low $width $track_high

# Keep TopVia1 1.17 um from the MiM contact and Via4 0.81 um from the MiM
# (MIM.c + MIM.d + M5.b, MIM.i); the bottom plate starts 0.21 um past the
# stack's Metal5 pad.
set plate_left [expr {$stack_x + 0.78 + 0.21}]
set mim_left   [expr {$plate_left + 0.60}]
set mim_right  [expr {$mim_left + 4.10}]
set mim_bottom 0.90
set mim_top    [expr {$mim_bottom + 4.10}]

# coupling capacitor: bottom plate, MiM, contact and top plate
draw::paint m5     $plate_left [expr {$mim_bottom - 0.60}] [expr {$mim_right + 0.60}] [expr {$mim_top + 0.60}]
draw::paint mimcap $mim_left   $mim_bottom                 $mim_right                 $mim_top
draw::paint mimcc  [expr {$mim_left + 0.20}] [expr {$mim_bottom + 0.20}] [expr {$mim_right - 0.20}] [expr {$mim_top - 0.20}]
draw::paint m6     [expr {$mim_left + 0.20}] [expr {$mim_bottom + 0.20}] [expr {$mim_right - 0.20}] [expr {$mim_top - 0.20}]

# Top plate over to the stack, as high as the MiM contact: a step in the
# outline next to the contact reads as a width error in Magic.
draw::paint m6 [expr {$stack_x - 0.32}] [expr {$mim_bottom + 0.20}] [expr {$mim_left + 0.20}] [expr {$mim_top - 0.20}]

draw::port IN  m2 0                        $track_low 0.20   $track_high
draw::port OUT m2 [expr {$width - 0.20}]   $track_low $width $track_high
draw::port CB  m5 [expr {$mim_right + 0.10}] [expr {$mim_bottom - 0.50}] [expr {$mim_right + 0.50}] [expr {$mim_top + 0.50}]
draw::port VSS m1 0 0 $width 0.30 ground

draw::finish rectifier_stage
