# ============================================================================
# project.magicrc  Magic start-up for the Embrell leaf library
# ============================================================================

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Fixed seed so that repeated GDS writes are equal
random seed 1

source [file dirname [file normalize [info script]]]/draw.tcl
