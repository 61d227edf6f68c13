* ============================================================================
* vcdl_branch.spice  Tuning branch of one VCDL line
* ============================================================================

.subckt vcdl_branch VT VFIX VB VDD VSS

* tuned part
XT1  T_M  VT   VDD  VDD sg13_lv_pmos w=0.15u l=10u
XT2  VB   VT   T_M  VDD sg13_lv_pmos w=0.15u l=10u

* fixed part, off with VFIX at VDD
XF1  F_M  VFIX VDD  VDD sg13_lv_pmos w=0.15u l=10u
XF2  VB   VFIX F_M  VDD sg13_lv_pmos w=0.15u l=10u

* mirror diode
XD   VB   VB   VSS  VSS sg13_lv_nmos w=2u   l=4u

.ends vcdl_branch
