* ============================================================================
* socl_logic.spice  Timer, counter, compare and step state of the loop
* ============================================================================
* Every gate is a cell of the kit's sg13g2_stdcell library. The logic runs
* on the falling clock edge, half a period after the launch, when the phase
* detector has resolved. The timer is a ripple counter, so FIRST and LAST
* are decoded from settled bits and only ever sampled by a clock edge.

* ----------------------------------------------------------------- timer ---
* At 0.4 V a clock edge of a few hundred nanoseconds on nine flip-flops
* lets ngspice fail on their latch nodes, so the clock is buffered up to
* an inv_4, and CLK_BUF clocks the one flip-flop on the rising edge.
.subckt socl_timer CLK RST_N CLK_BUF CLK_N LAST FIRST VDD VSS
Xclock_in  CLK_B CLK VDD VSS sg13g2_inv_1
Xclock_buf CLK_BUF CLK_B VDD VSS sg13g2_inv_2
Xclock     CLK_N CLK_BUF VDD VSS sg13g2_inv_4
Xbit0   T0 T0_N CLK_N T0_N RST_N VDD VSS sg13g2_dfrbp_1
Xbit1   T1 T1_N T0_N  T1_N RST_N VDD VSS sg13g2_dfrbp_1
Xbit2   T2 T2_N T1_N  T2_N RST_N VDD VSS sg13g2_dfrbp_1
Xbit3   T3 T3_N T2_N  T3_N RST_N VDD VSS sg13g2_dfrbp_1
Xbit4   T4 T4_N T3_N  T4_N RST_N VDD VSS sg13g2_dfrbp_1
Xlow_n  LOW_N T0 T1 T2 T3 VDD VSS sg13g2_nand4_1
Xlast   LAST LOW_N T4 VDD VSS sg13g2_nor2b_1
Xlow_0  LOW_ZERO T0 T1 T2 T3 VDD VSS sg13g2_nor4_1
Xfirst  FIRST T4 LOW_ZERO VDD VSS sg13g2_nor2b_1
.ends socl_timer

* ----------------------------------------------------------------- logic ---
.subckt socl_logic CLK PD_O CAL_EN RST_N CO PRE_UP PRE_DN SHARE STEP1 STEP2 STEP3 STEP4 VDD VSS
Xtimer       CLK RST_N CLK_BUF CLK_N LAST FIRST VDD VSS socl_timer

* saturating count of PD_O = 1, cleared after the last clock
Xnext1       NEXT1 COUNT0 PD_O COUNT1 VDD VSS sg13g2_a21o_1
Xtoggle0     TOGGLE0 COUNT0 PD_O VDD VSS sg13g2_xor2_1
Xnext0       NEXT0 COUNT1 COUNT0 TOGGLE0 VDD VSS sg13g2_a21o_1
Xclear0      COUNT0_D LAST NEXT0 VDD VSS sg13g2_nor2b_1
Xclear1      COUNT1_D LAST NEXT1 VDD VSS sg13g2_nor2b_1
Xcount0      COUNT0 CLK_N COUNT0_D RST_N VDD VSS sg13g2_dfrbpq_1
Xcount1      COUNT1 CLK_N COUNT1_D RST_N VDD VSS sg13g2_dfrbpq_1

* compare: CO = 1 when the period's count exceeds 1
Xco_next     CO_D CO NEXT1 LAST VDD VSS sg13g2_mux2_1
Xco          CO CO_N CLK_N CO_D RST_N VDD VSS sg13g2_dfrbp_1

* A CO change counts as a reversal only after the first period has ended,
* because CO leaves reset low.
Xvalid_next  VALID_D VALID LAST VDD VSS sg13g2_or2_1
Xvalid       VALID CLK_N VALID_D RST_N VDD VSS sg13g2_dfrbpq_1
Xchange      CHANGE NEXT1 CO VDD VSS sg13g2_xor2_1
Xreversal    REVERSAL CHANGE VALID LAST VDD VSS sg13g2_and3_1

* step state: each reversal drops the largest C_s group still in use
Xdrop4_next  DROP4_D DROP4 REVERSAL VDD VSS sg13g2_or2_1
Xdrop4       DROP4 STEP4 CLK_N DROP4_D RST_N VDD VSS sg13g2_dfrbp_1
Xdrop3_next  DROP3_D DROP3 DROP4 REVERSAL VDD VSS sg13g2_mux2_1
Xdrop3       DROP3 STEP3 CLK_N DROP3_D RST_N VDD VSS sg13g2_dfrbp_1
Xdrop2_next  DROP2_D DROP2 DROP3 REVERSAL VDD VSS sg13g2_mux2_1
Xdrop2       DROP2 STEP2 CLK_N DROP2_D RST_N VDD VSS sg13g2_dfrbp_1
Xdrop1_next  DROP1_D DROP1 DROP2 REVERSAL VDD VSS sg13g2_mux2_1
Xdrop1       DROP1 STEP1 CLK_N DROP1_D RST_N VDD VSS sg13g2_dfrbp_1

* Share window: the quiet half of the clock after the first clock of a
* period, when CO has been stable for a whole clock and no edge is in
* flight. The precharge pulse is two delay cells long and ends one buffer
* delay before the share starts.
Xarmed       ARMED CLK_BUF FIRST RST_N VDD VSS sg13g2_dfrbpq_1
Xwindow      WINDOW ARMED CLK_N CAL_EN VALID VDD VSS sg13g2_and4_1
Xdelay1      WINDOW_D1 WINDOW VDD VSS sg13g2_dlygate4sd3_1
Xdelay2      WINDOW_D2 WINDOW_D1 VDD VSS sg13g2_dlygate4sd3_1
Xgap         WINDOW_D3 WINDOW_D2 VDD VSS sg13g2_buf_1
Xprecharge   PRECHARGE WINDOW_D2 WINDOW VDD VSS sg13g2_nor2b_1
Xup          PRE_UP PRECHARGE CO VDD VSS sg13g2_and2_1
Xdown        PRE_DN PRECHARGE CO_N VDD VSS sg13g2_and2_1
Xshare       SHARE WINDOW WINDOW_D3 VDD VSS sg13g2_and2_1
.ends socl_logic
