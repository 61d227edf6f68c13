.. ===========================================================================
.. pd_flop.rst  Datasheet of the phase-detector flip-flop leaf
.. ===========================================================================

=======================================
Phase-Detector Flip-Flop: Datasheet
=======================================

1 Circuit
=========

``pd_flop`` is a static master-slave flip-flop that samples D on the rising edge of CK. In the comparator D is the end of path 2 and CK the end of path 1, so Q is PD_O: 1 when path 2 arrives first. Both inputs enter through one identical inverter each, so that slow input ramps cross the same threshold on both sides. A second inverter makes the in-phase clock CI from CB. The master takes D through a transmission gate while CK is low and holds with a clocked-inverter feedback while CK is high. The slave is driven from the master node M1 by a clocked inverter, which sees M1 on its gates only, so the slave's old level cannot kick charge back into the master while it decides. A transmission-gate slave, tried first, made the offset depend on the previous decision. The slave holds with a clocked-inverter feedback while CK is low, and an inverter drives Q.

The devices are given in the following table. Sizes are W/L in um.

==================  =============  ==========  ==============================
device              type           W/L         function
==================  =============  ==========  ==============================
DP, DN              lv PMOS, NMOS  1/0.26,     D input inverter
                                   0.5/0.26
CP, CN              lv PMOS, NMOS  1/0.26,     CK input inverter, drawn as D's
                                   0.5/0.26
KP, KN              lv PMOS, NMOS  0.3/0.13    in-phase clock CI
T1N, T1P            lv NMOS, PMOS  0.3/0.13    master input gate
MP, MN              lv PMOS, NMOS  0.3/0.13    master inverter
FP1, FP2, FN1, FN2  lv PMOS, NMOS  0.3/0.13    master feedback, clocked
SP1, SP2, SN1, SN2  lv PMOS, NMOS  0.3/0.13    slave input, clocked, from M1
IP, IN              lv PMOS, NMOS  0.3/0.13    slave inverter
GP1, GP2, GN1, GN2  lv PMOS, NMOS  0.3/0.13    slave feedback, clocked
QP, QN              lv PMOS, NMOS  0.3/0.13    output inverter
==================  =============  ==========  ==============================

2 Cell and Ports
================

The cell is 9.33 um wide and 5.16 um high, with its area given as 48.7 um2 by sign-off. The NMOS row stands on the VSS rail and the PMOS row hangs from the VDD rail. Five Metal1 tracks run between the rows. The clock tracks lie below the master's nodes, which keeps clock charge off the deciding node. The two input inverters are one drawing placed side by side, and D and CK are reached from Metal2 above rather than from the cell edge, which keeps their coupling at 0.05 fF in the netlist that ``signoff run signoff/leaves.toml`` extracts.

=====  =======  ========================  =====================
port   layer    place                     function
=====  =======  ========================  =====================
D      Metal1   pad on the D gate         path 2, data
CK     Metal1   pad on the CK gate        path 1, clock
Q      Metal2   right edge                PD_O
VDD    Metal1   top rail                  supply
VSS    Metal1   bottom rail               ground
=====  =======  ========================  =====================

3 Performance
=============

The phase-detector bench drives D and CK with linear ramps of 8 us (6.4 us from 10 to 90 %), slower than the end of a VCDL line at ss and 0.35 V, which rises in 3.9 us from 10 to 90 % on the extracted stage bench (``end_rise_us`` of the same sign-off run). A fast clock at 2 us first loads Q with the level opposite to the decision expected. The slow ramps start at 100 us and fall half a 2 kHz period later. The bench finds the arrival time of D less that of CK at which Q turns to 1, by bisection to 0.5 ns, once after a previous 0 and once after a previous 1. Their mean is the offset and their difference the hysteresis. Decisions are then made at 1000, 100, 10, 3 and 1 ns either side of the offset and read 30 us after the clock's mid-swing, and the smallest step decided correctly both ways, with every larger one, is the resolution. The current is averaged over one 2 kHz period. The figures come from ``signoff run signoff/leaves.toml`` on the cell extracted by Magic, at 27 C.

===================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====
figure               tt 0.35  tt 0.4   tt 0.5   ss 0.35  ss 0.4   ss 0.5   ff 0.35  ff 0.4   ff 0.5   unit
===================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====
offset               -433     -281     -142     -1654    -973     -383     -145     -108     -71      ns
hysteresis           -5.4     -3.4     -1.5     -2.9     -1.0     -1.0     -2.4     -1.0     -0.5     ns
resolution           1        1        1        1        1        1        1        1        1        ns
slowest settling     5.6      4.6      3.9      28.2     15.3     6.0      3.8      3.7      3.6      us
current              0.114    0.148    0.317    0.024    0.030    0.057    0.907    1.06     1.99     nA
leakage              0.085    0.090    0.101    0.007    0.007    0.008    0.752    0.794    0.879    nA
===================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =====

Every decision at 10 ns and more is correct at every corner and supply, and the slowest one settles within 30 us against the 250 us of half a period. The offset is negative: D must lead by the delay of the clock's second inverter and the master's setup. At ss and 0.35 V it is 1.65 us, about 14 % of one slow edge of a line there (11.4 us, from ``edge_share`` and the line delay of the stage bench in the same run), and it adds to the offset of the two paths that the offset VCDL covers. The hysteresis is within the bisection's step and the solver's scatter. Above the leakage the current is the crowbar current of the input inverters during the slow ramps.

4 Simulation
============

The bench sets ``reltol=1e-5``, ``trtol=1``, ``chgtol=1e-18`` and ``vntol=1e-8`` with a 0.2 us step. With these the offset at tt holds within 1 ns for output steps from 0.1 to 1 us, while the stage bench's tolerances move it by up to 56 ns and make decisions at 10 ns go wrong (``make pd-tolerance``, on the schematic netlist). The inner nodes settle for tens of microseconds at ss and 0.35 V after the loading clock, which reads as hysteresis if the slow ramps come sooner, so they start at 100 us.

A search run that lands on the flop's balance point can stop with a time step too small, which voids the whole bench run in sign-off. It was seen once, on an earlier drawing with more clock coupling onto M1, and not on the present one. A change of the layout can bring it back.

The bench's measurement code is tested on stand-in flops made of an ideal delay and two ideal track-and-hold stages (``tests/test_pd_bench.py``): a known offset of 500 ns, a flop resolved at 10 ns and not at 3 ns, a blunt flop that must count wrong decisions, the slowest settling in either order, and a missing or garbled cell.
