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

The clock is buffered by an inv_1, an inv_2 and an inv_4 before it reaches the nine flip-flops on the falling edge. With one inv_1 the clock edge of a few hundred nanoseconds at ss and 0.35 V let ngspice stop on the flip-flops' latch nodes ("timestep too small"), and the same flip-flops captured on the wrong edge at ff with looser tolerances (section 7).

The cells are given in the following table.

=============================  =====  ==================================
cell                           count  function
=============================  =====  ==================================
sg13g2_dfrbp_1                 10     timer bits, CO, step-state groups
sg13g2_dfrbpq_1                4      count bits, VALID, ARMED
sg13g2_inv_1, inv_2, inv_4     3      clock buffer
sg13g2_nand4_1, nor4_1         2      timer decode
sg13g2_nor2b_1                 5      timer decode, count clear, precharge
sg13g2_a21o_1                  2      saturating count
sg13g2_xor2_1                  2      count, CO change
sg13g2_mux2_1                  4      CO hold, step-state shift
sg13g2_or2_1                   2      VALID, first group drop
sg13g2_and2_1, and3_1, and4_1  5      phases, reversal, window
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

3 Layout
========

The stdcell-row tiler (``tilers/stdcell_row.tcl``) places the cells of one subcircuit of a hand-written netlist in rows, in the netlist's order, and flattens the file's own subcircuits on the way. The kit's layouts are read from its GDS at build time as read-only views (``magic/kit_cells.tcl``), so no kit layout enters the repository, and their pins are taken from the kit's LEF. The cells hold their own substrate and well taps under the rails. A routing channel lies above each row. Every pin rises on a Metal2 stub to a Metal3 trunk, the trunks are assigned to tracks by the left-edge algorithm, and a net with pins in several rows joins its trunks on a Metal4 connector. The rails of the rows meet on a VDD and a VSS strap right of the rows, and the signal ports lie at the left edge on their trunks. The tiler writes the netlist from the same cell list, with an ``.include`` of the kit's transistor netlists, which the KLayout LVS check needs.

The two tiles are given in the following table. The areas are those of ``signoff run signoff/tiles.toml``, and the logic lies within the 3000 um2 of architecture section 4.2. Eight rows gave the least area of the one to eleven tried.

============  ====  ================  ========  ========================
tile          rows  size (um)         area um2  content
============  ====  ================  ========  ========================
socl_logic    8     39.63 x 52.93     2095      the whole logic, 42 cells
socl_timer    1     88.56 x 7.57      664.6     the timer alone, 12 cells
============  ====  ================  ========  ========================

Both are DRC and LVS clean in sign-off and match in the kit's KLayout LVS deck (``make checks``). They are extracted with capacitance only, because at 2 kHz the wiring resistance moves no edge that the bench reads, while RC extraction adds 2617 resistors and about 1400 nodes (a one-off ``signoff extract`` with RC) to the 2353 equations of the schematic (a one-off run of the bench on the schematic netlist).

4 Logic Bench
=============

The logic bench (``benches/logic.sp``) drives the extracted ``socl_logic`` with an ideal 2 kHz clock of 10 ns edges and an ideal PD_O that changes a quarter period after each rising edge, where the phase detector would have resolved. RST_N is released before the first clock. The clock rises at an eighth of a period, so sample k is taken at (k + 5/8) periods. CO and the step state are read a quarter period after each period's last sample.

The PD_O events of each counting period are given in the following table with the CO and step that they must give. Periods 1 and 2 run in sign-off at every corner and supply. The same deck runs all six periods outside CI (``make logic-sequence``), because the logic costs about 10 CPU-seconds a clock (section 6).

======  ================================================  ====  ====  ============================================
period  PD_O = 1 events                                   CO    step  case
======  ================================================  ====  ====  ============================================
1       2, the second in the 32nd clock                   1     16    a period of 31 clocks would leave CO low
2       1, in the 32nd clock, and 1 in period 3's first   0     8     exactly C_TH, and no 33rd clock
3       3, the first in the first clock                   1     4     second reversal
4       0                                                 0     2     third reversal
5       32                                                1     1     saturating count, fine step reached
6       0                                                 0     1     a reversal at the fine step halves nothing
======  ================================================  ====  ====  ============================================

The bench also prints ``period_clocks`` from the first rise and fall of CO, the clock of the first up and down precharge within the period that follows the update (``up_clock``, ``down_clock``, the quiet half lies between 0.625 and 1.125), the precharge pulse and the gap between its end and the share, the supply current averaged over period 2 with the up share that precedes it, the leakage current over the last two periods of a stopped clock, and the solver counts of the transient.

5 Figures
=========

At every corner and supply the first two periods give CO 1 and 0 and the steps 16 and 8 units, and CO is updated every 32.00 clocks. The up and down precharge both start 0.625 to 0.634 clocks after the update, just after the falling edge that opens the quiet half. The figures below come from ``signoff run signoff/tiles.toml`` on the extracted tile, at 27 C. The precharge pulse and the gap are resolved to the solver's step at the edges, about 10 ns, so a gap printed as 0 ns is shorter than that.

==============================  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======
figure                          tt 0.35  tt 0.4   tt 0.5   ss 0.35  ss 0.4   ss 0.5   ff 0.35  ff 0.4   ff 0.5   unit
==============================  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======
precharge pulse                 0.12     0.04     0.01     0.94     0.23     0.02     0.03     0.01     < 0.01   us
gap before the share            40       10       0        350      100      10       0        0        0        ns
current over period 2           2.97     3.17     3.58     0.406    0.453    0.554    26.1     27.5     30.4     nA
leakage, clock stopped          2.74     2.90     3.26     0.198    0.215    0.255    25.7     27.0     29.8     nA
switching, C V from the nodes   0.254    0.291    0.363    0.242    0.276    0.345    0.256    0.293    0.367    nA
current over the hand value     0.993    0.992    0.990    0.922    0.922    0.923    1.007    1.007    1.007
CPU seconds a clock             11.3     11.7     12.8     11.4     11.7     13.1     11.1     11.7     10.1     s
time points a clock             271      283      305      270      280      310      270      283      299
==============================  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======

The six-period sequence of section 4 was run once outside CI at tt and 0.4 V, ss and 0.35 V and ff and 0.5 V (``make logic-sequence LOGIC_POINTS="tt_0.4 ss_0.35 ff_0.5"``). At all three CO read 1, 0, 1, 0, 1 and 0 and the step 16, 8, 4, 2, 1 and 1 units, so the counter saturates at 32 events, the fine step is reached at the fourth reversal, and the fifth reversal leaves it at one unit. These runs, made on the deck before the stopped-clock window was mended, printed no leakage, and took 3000 to 4530 CPU-seconds for 200 clocks at low priority beside a CI run.

6 Current and Leakage
=====================

The hand value of the current is the stopped-clock leakage plus the charge C V of every node that rises in the same window, over the window. The node capacitance is the extracted wiring plus, for each transistor terminal on the node, the op-point capacitance per um of width of a reference NMOS and PMOS at mid-rail (gate: intrinsic and both overlaps, drain and source: junction and overlap), so a gate-drain overlap counts on both of its nodes. The rising nodes are counted on the waveforms sampled every quarter period (``benches/switching_current.py``). The current lies within 0.92 to 1.01 of the hand value at every point in the sign-off run of section 5, and at ss, where switching is half of it, the switched charge alone lies 16 % above the measured difference. Crowbar current through the slow edges is left out of the hand value.

The logic's current at ff, 27 C and 0.4 V is 27.5 nA, against the 15 nA that architecture section 4.1 allocates to it at ff (finding R13), and nearly all of it is leakage (27.0 nA). At tt it is 3.17 nA. The leakage at 85 C, with the clock stopped after two periods, is 40.1 nA at tt and 260 nA at ff (a one-off run of the same deck at 0.4 V and 85 C on the extracted tile), so at ff and 85 C the logic alone leaks more than twice the 100 nA of the core's stretch row for 85 C. The ten ``dfrbp_1`` and four ``dfrbpq_1`` flip-flops carry most of it, about 1.0 to 1.1 nA each at ff and 27 C in a one-off probe of single cells, and the logic holds no flip-flop that the loop could do without.

7 Simulation Cost
=================

At 0.4 V ngspice needs tight settings to simulate the kit's flip-flops faithfully (finding D9 of the design review table). The bench runs gear integration with ``reltol=1e-4``, ``trtol=1``, the KLU solver and a 5 us step cap, and drives the clock with 10 ns edges. With looser settings, a larger step or a slow clock edge the flip-flops captured on the wrong edge, or the transient stopped with "timestep too small" on a latch node, in one-off probes.

With these settings the extracted logic costs 10.1 to 13.1 CPU-seconds a clock over about 270 to 310 time points and 1130 to 1390 iterations a clock (the same sign-off run, with three low-priority runs of the logic beside it, 2401 equations and 682 MOS devices). That is about eight times the 1.5 CPU-seconds a clock of architecture section 4.4 for the whole core (finding R11), before the comparator, the integrator and the oscillator are added. Capacitance-only extraction keeps the equations near the schematic's 2353. The cost model of the tile bench does not cover this circuit, whose equations and MOS devices lie outside its fitted range, so no predicted cost is printed and no cost row gates the logic.

8 Open Points
=============

The following points are not built or not met, and each stands in the design review table or in ``signoff/pending`` where it belongs.

- The logic draws 27.5 nA at ff, 27 C and 0.4 V against its 15 nA, and 260 nA at ff and 85 C (R13). The logic holds only the flip-flops that the loop needs, so the allocation of architecture section 4.1 must be revised with the core's current bench.
- It costs 10 to 13 CPU-seconds a clock against 1.5 s for the whole core (R11). The loop bench on the whole core cannot run in CI at that cost.
- Sign-off runs two of the six periods. The cases of periods 3 to 6 (count 0, a saturating count, the fine step and a reversal there) were run once at three of the nine points outside CI, and no row gates them.
- The precharge pulse is 10 ns long or less at ff and 0.94 us at ss and 0.35 V. Whether it precharges the C_s groups in use is for the integrator bench to show.
- The gap between precharge and share is resolved to about 10 ns only, and reads 0 ns at ff.
- No fault is planted in the logic.
