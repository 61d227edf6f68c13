* ============================================================================
* pd_flop.spice  Phase-detector flip-flop, static master-slave
* ============================================================================

.subckt pd_flop D CK Q VDD VSS

* input buffers, matched
XDP  DB   D    VDD  VDD sg13_lv_pmos w=1u   l=0.26u
XDN  DB   D    VSS  VSS sg13_lv_nmos w=0.5u l=0.26u
XCP  CB   CK   VDD  VDD sg13_lv_pmos w=1u   l=0.26u
XCN  CB   CK   VSS  VSS sg13_lv_nmos w=0.5u l=0.26u

* in-phase clock
XKP  CI   CB   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XKN  CI   CB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* master, open while CK is low
XT1N M1   CB   DB   VSS sg13_lv_nmos w=0.3u l=0.13u
XT1P M1   CI   DB   VDD sg13_lv_pmos w=0.3u l=0.13u
XMP  M2   M1   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XMN  M2   M1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XFP1 MP   M2   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XFP2 M1   CB   MP   VDD sg13_lv_pmos w=0.3u l=0.13u
XFN2 M1   CI   MN   VSS sg13_lv_nmos w=0.3u l=0.13u
XFN1 MN   M2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* slave, driven from the master's gate node while CK is high
XSP1 SP   M1   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XSP2 S1   CB   SP   VDD sg13_lv_pmos w=0.3u l=0.13u
XSN2 S1   CI   SN   VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1 SN   M1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XIP  S2   S1   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XIN  S2   S1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XGP1 GP   S2   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XGP2 S1   CI   GP   VDD sg13_lv_pmos w=0.3u l=0.13u
XGN2 S1   CB   GN   VSS sg13_lv_nmos w=0.3u l=0.13u
XGN1 GN   S2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* output
XQP  Q    S2   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XQN  Q    S2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

.ends pd_flop
