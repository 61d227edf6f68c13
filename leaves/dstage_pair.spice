* ============================================================================
* dstage_pair.spice  Matched VCDL1/VCDL2 current-starved stage pair
* ============================================================================

.subckt dstage_pair A_IN A_OUT B_IN B_OUT VB1 VB2 VDD VSS

* stage A, VCDL1
XA_MP  A_X   A_IN VDD  VDD sg13_lv_pmos w=0.3u l=1u
XA_MN  A_X   A_IN A_S  VSS sg13_lv_nmos w=0.3u l=0.5u
XA_MS  A_S   VB1  VSS  VSS sg13_lv_nmos w=2u   l=4u
XA_IP  A_OUT A_X  VDD  VDD sg13_lv_pmos w=1u   l=2u
XA_IN  A_OUT A_X  VSS  VSS sg13_lv_nmos w=1u   l=2u

* stage B, VCDL2
XB_MP  B_X   B_IN VDD  VDD sg13_lv_pmos w=0.3u l=1u
XB_MN  B_X   B_IN B_S  VSS sg13_lv_nmos w=0.3u l=0.5u
XB_MS  B_S   VB2  VSS  VSS sg13_lv_nmos w=2u   l=4u
XB_IP  B_OUT B_X  VDD  VDD sg13_lv_pmos w=1u   l=2u
XB_IN  B_OUT B_X  VSS  VSS sg13_lv_nmos w=1u   l=2u

.ends dstage_pair
