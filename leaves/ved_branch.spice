* ============================================================================
* ved_branch.spice  Tuning branch of VCDL1 in the VCDL pair
* ============================================================================

.subckt ved_branch VT VB VDD VSS

* tuned stack
XT1  T_M  VT  VDD  VDD  sg13_lv_pmos w=0.185u l=12.25u
XT2  VB   VT  T_M  VDD  sg13_lv_pmos w=0.185u l=12.25u

* mirror diode
XD1  VB   VB  D_M  VSS  sg13_lv_nmos w=4u     l=16u
XD2  D_M  VB  VSS  VSS  sg13_lv_nmos w=4u     l=16u

.ends ved_branch
