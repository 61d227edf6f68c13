.. ===========================================================================
.. socl_logic.rst  Datasheet of the calibration loop's logic
.. ===========================================================================

==========================================
Calibration Loop Logic: Datasheet
==========================================

1 Logic
=======

``socl_logic`` is the digital half of the offset calibration loop. It counts PD_O over a counting period of 32 clocks, sets CO for the period, keeps the step state of the charge-sharing integrator and makes the phases that precharge and share C_s. Every gate is a cell of the kit's ``sg13g2_stdcell`` library, taken from the kit's transistor netlists, and the hand-written netlist is ``blocks/socl_logic.spice``. The logic runs on the falling clock edge, half a period after the launch, when the phase detector has resolved. RST_N clears every flip-flop.

The timer is a five-bit ripple counter. LAST decodes count 31 and FIRST count 0 from settled bits, and each is read only by a clock edge, so the glitches of the ripple never reach a flip-flop. The counter of PD_O = 1 events has two bits and saturates at 3, and it is cleared by the edge that ends the period. That edge also loads CO with 1 when the period's count, its last sample included, exceeds C_TH = 1.

The step state is a thermometer of four flip-flops, one for each C_s group beyond the fine unit. The groups hold 1, 1, 2, 4 and 8 units, so the step in use is 16, 8, 4, 2 or 1 unit. RST_N selects all of them, the coarse step. Each reversal of CO drops the largest group still in use, so the step halves down to the fine unit, and a reversal at the fine step changes nothing. CO leaves reset low, so a flip-flop VALID, set by the first period's end, keeps the first CO from counting as a reversal.

The share window is the quiet half of the clock after the first clock of a period. It opens at the falling edge, when CO has been stable for a whole clock and no edge is in flight, and closes at the next rising edge. A flip-flop on the rising edge (ARMED) samples FIRST, and the window is ARMED, CLK_N, CAL_EN and VALID together. The precharge pulse lasts two delay cells from the window's start, and the share starts one buffer delay after the pulse ends and lasts to the window's end. C_s is precharged to VDD (PRE_UP) after a period with CO high and to VSS (PRE_DN) after one with CO low. CAL_EN = 0 holds the window closed, so V_CAL is held.

The clock is buffered by an inv_1, an inv_2 and an inv_4 before it reaches the nine flip-flops on the falling edge. With one inv_1 the clock edge of a few hundred nanoseconds at ss and 0.35 V let ngspice stop on the flip-flops' latch nodes ("timestep too small"), and the same flip-flops captured on the wrong edge at ff with looser tolerances (section 5).

The cells are given in the following table.

=============================  =====  ==================================
cell                           count  function
=============================  =====  ==================================
sg13g2_dfrbp_1                 10     timer bits, CO, step-state groups
sg13g2_dfrbpq_1                4      count bits, VALID, ARMED
sg13g2_inv_1, inv_2, inv_4     1 each clock buffer
sg13g2_nand4_1, nor4_1         1 each timer decode
sg13g2_nor2b_1                 5      timer decode, count clear, precharge
sg13g2_a21o_1                  2      saturating count
sg13g2_xor2_1                  2      count, CO change
sg13g2_mux2_1                  4      CO hold, step-state shift
sg13g2_or2_1                   2      VALID, first group drop
sg13g2_and2_1, and3_1, and4_1  3, 1, 1 phases, reversal, window
sg13g2_dlygate4sd3_1           2      precharge pulse
sg13g2_buf_1                   1      share gap
=============================  =====  ==================================

2 Ports
=======

The ports are given in the following table, in the order of the subcircuit.

=======  ===  ================================================================
port     dir  function
=======  ===  ================================================================
CLK      in   RO clock; the launch is its rising edge
PD_O     in   phase-detector output, sampled at the falling edge
CAL_EN   in   1 lets the loop share; 0 holds V_CAL
RST_N    in   0 clears the timer, the count, CO and the step state
CO       out  compare output, updated at the end of each counting period
PRE_UP   out  precharge of the C_s groups in use to VDD
PRE_DN   out  precharge of the C_s groups in use to VSS
SHARE    out  share of the C_s groups in use with C_H
STEP1-4  out  1 where the C_s group of 1, 2, 4 and 8 units is in use
VDD      --   supply
VSS      --   ground
=======  ===  ================================================================
