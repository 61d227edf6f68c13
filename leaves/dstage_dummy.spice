* ============================================================================
* dstage_dummy.spice  End dummy of an interleaved VCDL row
* ============================================================================

.subckt dstage_dummy VB1 VB2 VDD VSS

XD_MP  VDD  VDD VDD  VDD sg13_lv_pmos w=0.3u l=1u
XD_MN  VSS  VSS D_S  VSS sg13_lv_nmos w=0.3u l=0.5u
XD_MS  D_S  VSS VSS  VSS sg13_lv_nmos w=2u   l=4u
XD_IP  VDD  VDD VDD  VDD sg13_lv_pmos w=1u   l=2u
XD_IN  VSS  VSS VSS  VSS sg13_lv_nmos w=1u   l=2u

.ends dstage_dummy
