* ============================================================================
* vcal_branch.spice  Tuning branch of VCDL2 in the VCDL pair
* ============================================================================

.subckt vcal_branch VCAL VB VDD VSS

* stack with its gates at ground, the first device bypassed by the switch
XF1  N_B  VSS   VDD  VDD  sg13_lv_pmos w=0.185u l=12.25u
XF2  F_M  VSS   N_B  VDD  sg13_lv_pmos w=0.185u l=12.25u
XF3  VB   VSS   F_M  VDD  sg13_lv_pmos w=0.185u l=12.25u
XS   N_B  VCAL  VDD  VDD  sg13_lv_pmos w=0.15u  l=0.5u

* mirror diode
XD1  VB   VB    D_M  VSS  sg13_lv_nmos w=4u     l=16u
XD2  D_M  VB    VSS  VSS  sg13_lv_nmos w=4u     l=16u

.ends vcal_branch
