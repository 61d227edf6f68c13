.. ===========================================================================
.. delay_stage.rst  Datasheet of the delay-stage leaves
.. ===========================================================================

=========================================
Delay-Stage Leaves: Datasheet
=========================================

1 Circuit
=========

Each delay stage is a current-starved inverter followed by a plain inverter, so it does not invert and it contributes one slow edge on a rising launch. The starved inverter pulls its inner node X low through the switch MN and the starving NMOS MS. Its rising edge is fast because MP is not starved. The gate of every MS of a line is the bias rail of that line, which is the diode of the line's tuning branch. A rising tuning voltage lowers the branch current, so the line slows.

The tuning branch feeds the mirror diode from two PMOS stacks. The tuned stack has its gates on VT. The fixed stack has its gates on VFIX, which is tied to VDD to turn it off or to VSS to add a fixed part that lowers the gain ratio K of the VCDL2 line. The VCDL pair has tuning branches of its own, ``ved_branch`` and ``vcal_branch``, which are described in the datasheet of the VCDL tiles.

The devices are given in the following table. Sizes are W/L in um.

=========  =============  ========  =============================
device     type           W/L       function
=========  =============  ========  =============================
MP         sg13_lv_pmos   0.3/1     pull-up of X
MN         sg13_lv_nmos   0.3/0.5   switch of X
MS         sg13_lv_nmos   2/4       starving device, gate on VB
IP         sg13_lv_pmos   1/2       output inverter, load of X
IN         sg13_lv_nmos   1/2       output inverter, load of X
T1, T2     sg13_lv_pmos   0.15/10   tuned stack of the branch
F1, F2     sg13_lv_pmos   0.15/10   fixed stack of the branch
D          sg13_lv_nmos   2/4       mirror diode, drawn as MS
=========  =============  ========  =============================

2 Cells and Ports
=================

The stage cells abut in one row. ``dstage_pair`` holds one VCDL1 stage (A) and one VCDL2 stage (B). B is a translated copy of A. Each line's signal enters on the left edge and leaves on the right edge on the same track, so pairs chain by abutment. ``dstage_dummy`` carries the devices of one stage with every gate tied off and ends a row on either side.

``dstage_single`` is one stage of a single line for the ring oscillator and the offset VCDL. It holds stage A of the pair on track A and VB1, and the VB2 rail passes through it without reaching a device, so it abuts the pair and the dummy. ``dstage_offset`` is the same stage with a starving device of 1.5/4 um. Its slow edge is about 4/3 of a plain one, which gives the offset VCDL a fraction of a stage (see the VCDL tiles' datasheet).

The cells are listed in the following table.

==================  =======================================  =============
cell                ports                                    size (um)
==================  =======================================  =============
``dstage_pair``     A_IN A_OUT B_IN B_OUT VB1 VB2 VDD VSS    17.97 x 5.29
``dstage_dummy``    VB1 VB2 VDD VSS                          8.985 x 5.29
``dstage_single``   IN OUT VB1 VB2 VDD VSS                   8.985 x 5.29
``dstage_offset``   IN OUT VB1 VB2 VDD VSS                   8.985 x 5.29
``vcdl_branch``     VT VFIX VB VDD VSS                       27.53 x 2.81
==================  =======================================  =============

The rails and tracks of the pair and the dummy lie at the heights below, so every cell of a row joins them by abutment. A row of a dummy, two pairs and a dummy (``abutment_row``, painted by ``tests/cases/abutment_row.tcl``) is signed off whole with the leaves. The fault ``pair_track_short`` shortens the A output track of the pair by 0.1 um, which leaves the pair alone clean, and LVS of the row must catch it.

=================  ======  ===========
line               metal   y (um)
=================  ======  ===========
VSS rail           Metal1  0.00-0.30
VB1                Metal2  0.60-0.80
VSS shield         Metal2  1.01-1.21
VB2                Metal2  1.42-1.62
VSS shield         Metal2  1.83-2.03
track A            Metal2  3.50-3.70
VSS shield         Metal2  3.91-4.11
track B            Metal2  4.32-4.52
VDD rail           Metal1  4.75-5.05
=================  ======  ===========

The bias rails are the most sensitive nodes of the comparator. Each is the gate of a diode carrying a few nanoamperes, about 11 MOhm at tt and 240 MOhm at ss and 0.35 V. No signal runs beside or across them, and a VSS Metal1 plate lies under them. Each switching net couples less than 0.005 fF into either rail in the extracted pair.

3 Performance
=============

The stage bench builds a VCDL1 line and a VCDL2 line of five pairs each, with a pair as load and a dummy at each end, and launches one rising edge a clock into both. The figures below come from ``signoff run signoff/leaves.toml`` on the leaves extracted by Magic with wiring capacitance, with both tuning voltages at 0 V and both fixed stacks off.

======================================  ======  ======  ======  =======
figure                                  tt      ss      ff      unit
======================================  ======  ======  ======  =======
line delay, VCDL1                       9.83    38.3    3.31    us
gain, VCDL1                             1.65    2.31    1.07    %/mV
gain, VCDL2                             1.65    2.31    1.07    %/mV
branch log-slope, operating points      1.87    2.67    1.20    %/mV
gain over branch log-slope              0.88    0.86    0.89
share of the line delay, one slow edge  0.140   0.140   0.136
VCDL2 delay against VCDL1               -0.115  -0.113  -0.115  %
branch current                          2.68    0.58    9.28    nA
rise of the line's end, 10 to 90 %      0.272   1.11    0.094   us
======================================  ======  ======  ======  =======

At the supply limits the same run gives the figures below.

======================  ========  ========  ========  ========  ========  ========  =====
figure                  tt 0.35   tt 0.5    ss 0.35   ss 0.5    ff 0.35   ff 0.5    unit
======================  ========  ========  ========  ========  ========  ========  =====
line delay, VCDL1       20.6      3.43      99.4      7.67      5.10      1.78      us
gain, VCDL1             1.92      1.04      1.99      1.41      1.31      0.74      %/mV
gain over log-slope     0.78      0.93      0.64      0.91      0.84      0.94
branch current          0.92      11.2      0.14      4.55      4.70      24.5      nA
rise of the line's end  0.620     0.089     3.22      0.202     0.157     0.049     us
======================  ========  ========  ========  ========  ========  ========  =====

The gain follows the branch log-slope within 15 % at 0.4 V, as the model tau = m C dV / I predicts. At low supply the fast edges carry more of the delay. At ss and 0.35 V the branch carries 0.14 nA, so the bias rail (about 240 MOhm) needs tens of microseconds to recover from the kick of each edge, and the gain falls to 0.64 of the log-slope. That cause follows from the rail's impedance and was not isolated by a simulation of its own. The line delay at 0.35 V exceeds the 62.5 us that fits half of a quarter period at 2 kHz. It is held against the ring oscillator's period, built from the same stages, once that block exists.

4 Simulation
============

The bench sets ``reltol=1e-4``, ``trtol=1`` and the KLU solver, and caps the time step at 1 us. With the defaults the solver steps across the slow edges, and the delay and gain scatter with the output step (``make stage-tolerance``). Without the cap the gain at ss and 0.35 V is off by up to 60 %, whatever the tolerances, as the solver study of the VCDL tiles shows (``make tile-solver``). At these settings the bench costs 2.3 to 2.8 CPU-seconds a clock on the extracted leaves, as ``cpu_s_per_clock`` of ``signoff run signoff/leaves.toml`` gives with nine runs sharing eight cores. Before the cap and KLU the same figure was 1.0 to 1.5 s. The figure was compared once with the user time of the process less that of the same deck without its transients (``make stage-cpu``, at the earlier settings: 3.37 s from the solver against 3.57 s in one run and 4.20 s against 4.82 s in another, so the figure reads 6 to 13 % low because it leaves out measures and output).
