.. ===========================================================================
.. vcdl_tiles.rst  Datasheet of the VCDL tiles
.. ===========================================================================

=========================
VCDL Tiles: Datasheet
=========================

1 Circuit
=========

A VCDL tile is one row of delay-stage leaves between two end dummies, with the tuning branches below the row. The rails, the bias rails VB1 and VB2 and the signal tracks run through every leaf by abutment. The tiler draws the ties from each branch up to the row, the tracks over the end dummies and the ports, and writes the layout and its netlist from the same list of placements.

The ``vcdl`` tiler builds one line of N ``dstage_single`` stages on track A, starved from VB1, with one tuning branch centred below the row. The VB2 rail reaches no device in a single line and is tied to VSS, so it shields like the rails beside it. This line serves the ring oscillator and can serve as an offset VCDL of its own.

The ``vcdl_pair`` tiler interleaves VCDL1 and VCDL2 along one row as N ``dstage_pair`` cells (ABAB), followed by the offset VCDL of path 1 on track A. The offset stages starve from VB1, so V_ED tunes them with VCDL1. Track B carries the end of path 2 over the offset stages, so END1 and END2 leave side by side at the right edge. LAUNCH joins tracks A and B in Metal3 over the left dummy. The two branches sit back to back below the middle of the row with their ground pads joined, VCDL1's tuned by V_ED and VCDL2's by V_CAL. The fixed stacks of both branches are off (VFIX at VDD), so the gain ratio K comes from the offset VCDL alone.

The tilers take the parameters below.

===============  ===========================================================  ==================
tiler            parameter                                                    default
===============  ===========================================================  ==================
``vcdl``         stages, at least 1                                           none
``vcdl_pair``    stages, at least 1                                           none
``vcdl_pair``    offset stages, at least 1                                    none
``vcdl_pair``    offset leaf, ``dstage_offset`` or ``dstage_single``          ``dstage_offset``
===============  ===========================================================  ==================

A tiler runs in Magic with the cell's name in ``TILE`` and the parameters in ``TILE_ARGS``, for example ``TILE=vcdl_pair_5 TILE_ARGS="5 1"``. It writes ``build/mag/CELL.mag`` and ``build/tiles/CELL.spice`` and stops with an error, writing nothing, on a parameter out of range.

2 Cells and Ports
=================

Each tiler is signed off at the core's stage count and at twice that count, with RC extraction at tt, ss and ff (``signoff run signoff/tiles.toml``). Each cell below is clean in DRC and LVS there, and in the kit's KLayout LVS deck (``make checks``).

=================  =======================  ==========  =========================================
cell               parameters               area (um2)  ports
=================  =======================  ==========  =========================================
``vcdl_5``         5                        572.89      IN OUT VT VFIX VDD VSS
``vcdl_10``        10                       981.71      IN OUT VT VFIX VDD VSS
``vcdl_pair_5``    5, 1 ``dstage_offset``   1063.5      LAUNCH END1 END2 VED VCAL VDD VSS
``vcdl_pair_10``   10, 2 ``dstage_offset``  1962.9      LAUNCH END1 END2 VED VCAL VDD VSS
=================  =======================  ==========  =========================================

All tiles are 9.10 um high. The ports lie as follows.

==========================  ======  =====================================================
port                        metal   place
==========================  ======  =====================================================
IN, LAUNCH                  Metal2  left edge, track A (LAUNCH on track B too)
OUT, END1                   Metal2  right edge, track A
END2                        Metal2  right edge, track B
VT, VED, VCAL               Metal1  tuned stack of the branch, below the row
VFIX                        Metal1  fixed stack of the branch (``vcdl`` only)
VDD, VSS                    Metal1  rails of the row, full width
==========================  ======  =====================================================

3 Performance
=============

The tile bench (``benches/tile.sp``) runs on the extracted ``vcdl_pair_5``, with each end loaded by an input buffer of the phase detector, and launches one rising edge a clock at 2 kHz. It measures both paths with V_ED and V_CAL at 0 V, then with each input stepped alone by 3 mV, and finds the balance point by secant steps on ln(delay 2 / delay 1) within one run, so that a mismatch sample keeps its devices throughout. The balance point is cross-checked against the delay difference at V_CAL = 0 over the VCDL2 slope, which reads up to 11 % high because the delay is exponential in V_CAL.

The figures below come from ``signoff run signoff/tiles.toml``. Path 2 wins at V_CAL = 0 at every corner and supply, which is the start condition of the loop.

==============================  ======  ======  ======  =======
figure                          tt      ss      ff      unit
==============================  ======  ======  ======  =======
delay, path 1                   12.62   49.51   4.223   us
delay, path 2                   9.844   38.33   3.317   us
lead of path 2                  28.2    29.2    27.3    %
gain, VCDL1 and offset (V_ED)   1.62    2.29    1.08    %/mV
gain, VCDL2 (V_CAL)             1.75    2.43    1.14    %/mV
gain ratio K                    0.841   0.823   0.830
balance point V_CAL             14.82   11.27   21.75   mV
balance point over hand value   0.919   0.941   0.906
==============================  ======  ======  ======  =======

At the supply limits the same run gives the figures below.

=========================  ========  ========  ========  ========  ========  ========  =====
figure                     tt 0.35   tt 0.5    ss 0.35   ss 0.5    ff 0.35   ff 0.5    unit
=========================  ========  ========  ========  ========  ========  ========  =====
delay, path 1              26.36     4.413     128.4     9.923     6.495     2.269     us
lead of path 2             28.1      28.4      29.2      29.1      27.1      27.6      %
gain, VCDL1 (V_ED)         1.91      1.02      1.98      1.43      1.29      0.72      %/mV
gain, VCDL2 (V_CAL)        2.02      1.10      2.13      1.53      1.36      0.80      %/mV
balance point V_CAL        13.18     23.26     13.79     17.27     18.09     31.29     mV
=========================  ========  ========  ========  ========  ========  ========  =====

Forty mismatch samples at tt give a balance point of 15.66 mV on average with sigma_b = 4.38 mV of V_CAL, or 3.68 mV referred to V_ED at K = 0.841. One sample has its balance at -0.68 mV, so path 1 wins at V_CAL = 0 in that sample. The offset d = ln(tau1 / tau2) with V_ED and V_CAL at 0 V is 0.248 at tt, and its spread over the same samples is sigma_ln = 0.0756. As a second method, sigma_b times the mean VCDL2 gain of the samples (1.69 %/mV) gives 0.0742. Sample by sample the balance point follows the offset at 58 mV per unit of ln(tau1 / tau2), which is the inverse of that gain, with a correlation of 0.9994. These three figures were computed once, outside CI, from the forty sample logs of the same sign-off run, and no script in the project repeats them.

The interleaved lines couple in the layout. At tt the gain of VCDL2 from V_CAL alone reads 8 % above that of VCDL1 from V_ED alone, while the schematic gives the two within 0.4 % (``signoff sim signoff/tiles.toml tile --schematic --corner tt``). Each input stepped alone moves the other path by up to 0.13 % on the extracted pair and up to 0.06 % on the schematic. Path 1 at ss and 0.35 V (128.4 us) exceeds a quarter of the 2 kHz period (125 us), and is held against the ring oscillator's period once that block exists.

4 Offset VCDL
=============

The offset VCDL must keep the balance point at least 2.5 sigma_b above V_CAL = 0 at every corner and supply, and every millivolt beyond that widens the spread of the balance point across corners. A fraction of a stage is set by the width of the offset stage's starving device. The lowest balance point lies at ss and 0.4 V for every width tried. The drawn width's figures come from ``signoff run signoff/tiles.toml``, the others from ``signoff sim`` and ``signoff run`` of the same configuration on the tree with the width changed, all at the solver settings of section 7. The plain stage was run without mismatch samples.

=====================  ===========  =========================  ==============  ===============
offset stage           lead at tt   lowest balance, ss 0.4 V   sigma_b at tt   ratio
=====================  ===========  =========================  ==============  ===============
2.0 um, plain stage    19.8 %       7.90 mV                    not run
1.75 um                23.4 %       9.29 mV                    4.02 mV         2.31
1.5 um (drawn)         28.2 %       11.27 mV                   4.38 mV         2.57
1.25 um                34.7 %       13.84 mV                   4.89 mV         2.83
=====================  ===========  =========================  ==============  ===============

The 1.5 um stage is the smallest offset of these that keeps 2.5 sigma_b, with 0.3 mV to spare at ss and 0.4 V. The spread sigma_b itself grows with the offset, because mismatch of the branches scales the whole balance point.

5 Unmet Rows
============

Two design rows of ``signoff/tiles.toml`` are missed by the drawn pair, so ``signoff run signoff/tiles.toml`` ends in SIGNOFF OPEN. Both stand in ``signoff/pending`` with the figures below, which come from that run. The mismatch samples use fixed seeds and the cost row is computed from solver counts, so both figures repeat from run to run on the same extracted netlist. The extraction itself can differ between runs of one tree, which moves the cost by up to 0.2 % (section 8).

==================  ====================================================  ============  ============
row                 figure and run                                        limit         value
==================  ====================================================  ============  ============
``balance_spread``  sigma_ln over 40 samples at tt                        at most 0.05  0.0756
``pair_cost``       CPU seconds a clock predicted at tt, ss and ff        at most 2     3.33 to 3.56
==================  ====================================================  ============  ============

The limit of ``balance_spread`` is the spread that lets the three inequalities of the calibration range hold together for m = 5 slow edges. The limit of ``pair_cost`` is half of the 4 CPU-seconds a clock that the CI budget gives the whole core. The row holds the CPU seconds a clock that the cost model of section 8 predicts from the run's own transient iterations, equations and MOS devices, never the measured seconds, which move with the load on the machine. Those are still printed as ``cpu_s_per_clock`` and read 2.50 to 3.56 s in the three runs of the fit, and 4.39 to 4.54 s at tt with the deck alone on the machine (``make tile-solver``).

6 Findings
==========

The calibration range bounded in delay cannot hold with the present leaves. It needs 2.5 sigma_ln + 2c below the speed-up s = 0.19 of a widened VCDL2 starving NMOS for m = 5, and the measured sigma_ln alone gives 2.5 sigma_ln = 0.189, which leaves no room for the corner spread c. The spread must fall by at least a third, which is a task for the sizing code (starving and branch devices).

The balance point spreads across corners far more than the shift of a widened VCDL2 starving NMOS. At 0.4 V it runs from 11.27 mV at ss to 21.75 mV at ff, so V_CAL(11) must lie at or above 32.7 mV, 17.9 mV of V_CAL above the balance at tt (15.0 mV referred to V_ED). A widened NMOS moves the balance by at most 6.9 mV referred to V_ED, so at tt it cannot push the balance above V_CAL(11), and the widened-NMOS faults would stay uncaught. This is finding R9 in a new form and is reported to the sizing code and the loop.

The pair alone costs 3.33 to 3.56 CPU-seconds a clock by the cost model (``signoff run signoff/tiles.toml``, section 8), close to the 4 s that the CI budget gives the whole core.

7 Simulation
============

The tile bench sets ``reltol=1e-4``, ``trtol=1`` and the KLU solver, and caps the time step at 1 us. The solver study (``make tile-solver``, outside CI) ran the bench on the extracted pair at tt and at ss and 0.35 V, where the edges are slowest, for each setting in the table below and for a converged run (``reltol=1e-5``, 0.1 us step). The step is the output step of the transient, which ngspice also takes as the largest time step, except that 20 us leaves its own limit of a fiftieth of the run (10.1 us). The delay and gain columns give the larger deviation of the two paths from the converged run, and each CPU figure is the range of two runs of the deck alone on the machine.

====================================  ====  ==========  =========  ===========  ==========  =========  ===========
setting                               step  tt delay %  tt gain %  tt CPU s     ss delay %  ss gain %  ss CPU s   
====================================  ====  ==========  =========  ===========  ==========  =========  ===========
reltol=1e-5                           0.1u  +0.00       +0.0       28.57-31.21  +0.00       +0.0       33.08-33.21
reltol=1e-3                           20u   -16.83      +408.9     3.01-3.37    +3.06       -98.9      1.50-1.57
reltol=1e-4 trtol=1                   20u   +0.10       -1.5       4.56-4.84    -0.72       -22.3      6.22-6.34
reltol=1e-3 trtol=1 chgtol=1e-16      20u   +0.10       -1.4       4.81-4.92    -1.87       -30.9      6.14-6.88
reltol=1e-4 trtol=1 method=gear       20u   +0.03       -0.6       5.72-6.05    -0.46       +6.8       5.15-5.23
reltol=1e-4 trtol=1 klu               20u   +0.10       -1.5       2.83-2.84    +1.12       -55.4      2.34-2.37
reltol=2e-4 trtol=1 klu               20u   +0.14       -3.1       2.69-2.72    +1.17       -27.4      1.91-2.08
reltol=1e-3 trtol=1 chgtol=1e-15 klu  20u   +0.15       -3.0       2.60-2.62    +3.02       -88.9      2.15-2.28
reltol=1e-5 trtol=1 klu               20u   +0.08       -1.3       4.48-4.61    -1.09       -23.8      3.43-3.46
reltol=1e-4 trtol=1 klu               2u    +0.11       -1.5       3.42-3.60    -0.37       +5.7       2.48-2.51
reltol=1e-4 trtol=1 klu               1u    +0.08       -1.9       4.39-4.54    -0.13       +0.7       3.71-4.05
reltol=2e-4 trtol=1 klu               1u    +0.14       -3.1       4.35-4.52    -0.09       +0.8       3.39-3.44
reltol=1e-3 trtol=1 chgtol=1e-16 klu  1u    +0.10       -1.4       4.45-4.67    -0.08       +0.7       3.49-3.99
reltol=1e-4 trtol=1 klu               0.5u  +0.10       -1.7       5.67-5.84    -0.06       +0.2       5.51-5.66
====================================  ====  ==========  =========  ===========  ==========  =========  ===========

With no cap, or a cap of 2 us, every setting put the delay at ss and 0.35 V up to 3 % off or the gain up to 99 %, ``reltol=1e-5`` included. The cheapest settings within 0.5 % of the delay and 3 % of the gain at both points are ``reltol=1e-4 trtol=1`` and ``reltol=1e-3 trtol=1 chgtol=1e-16``, each with KLU and the 1 us cap, and their costs lie within the scatter between runs. The bench keeps ``reltol=1e-4``, the tolerance of the stage bench. The stage bench takes the same settings. The phase-detector and rectifier benches keep the tighter tolerances of their own studies, because their figures are nanosecond offsets and femtoampere currents rather than delays and gains.

Before the study the bench cost 4.56 to 4.84 CPU-seconds a clock at tt, at ``reltol=1e-4 trtol=1`` without KLU and cap, and its gain at ss and 0.35 V was 22 % off. After it the bench costs 4.39 to 4.54 s at tt and 3.71 to 4.05 s at ss and 0.35 V. The cap undoes the saving of KLU. A sign-off run prints ``cpu_s_per_clock`` at every corner and supply, beside the solver counts of section 8.

8 Cost Model
============

A cost row holds the CPU seconds a clock that the cost model predicts from the run's own solver counts, because the measured seconds of one deck move by a factor of two with the load on the machine. After every transient the tile bench runs ngspice's ``rusage`` for the cumulative transient time, transient iterations, accepted time points and circuit equations, and once ``inventory``, whose ``PSP103VA`` count is the number of MOS devices. Its post script ``benches/solver_cost.py`` prints the figures below from the run's log and deck.

========================  ====================================================================  =============
figure                    meaning                                                               row
========================  ====================================================================  =============
``cost_s_per_clock``      iterations a clock times the model's seconds an iteration             ``pair_cost``
``cpu_s_per_clock``       measured transient CPU seconds a clock                                none
``iterations_per_clock``  transient iterations a clock                                          none
``points_per_clock``      accepted time points a clock                                          none
``equations``             circuit equations                                                     none
``mos_devices``           MOS devices                                                           none
``s_per_iteration``       measured transient CPU seconds an iteration                           none
``cost_over_measured``    predicted over measured seconds a clock                               none
========================  ====================================================================  =============

The model gives the CPU seconds of one transient iteration as a E + b M, with E the circuit equations, M the MOS devices, and a and b at least 0. It is fitted on the relative error of four circuits, each run at the tile bench's solver options (``klu``, ``reltol=1e-4``, ``trtol=1``). The tile bench measures the extracted ``vcdl_pair_5`` in all its 49 run folders. The cost-fit bench (``benches/cost_fit.py``) runs the tile bench's first clock on the other three at tt, ss and ff. Within one sign-off run a circuit's seconds an iteration are averaged over its run folders, because the folders of one run differ by up to 1.8 times with the moment at which each ran, and the worst of three whole runs is kept. ``make cost-fit`` makes the three runs and writes ``benches/cost_model.toml`` with the fit, its circuits and its runs. The runs must be runs in which every bench completes: three earlier runs without a model, in which every tile run failed in its post script, were 16 to 40 % slower an iteration in their worst run and were set aside.

The fit of ``make cost-fit`` on this tree gives the circuits below, with the worst run's mean and the fitted value in milliseconds an iteration.

================  =========================================  =========  ===  =====  ======  =====
circuit           netlist                                    equations  MOS  worst  fitted  error
================  =========================================  =========  ===  =====  ======  =====
``schematic_5``   ``vcdl_pair_5`` from the tiler             289        79   0.776  0.766   -1 %
``extracted_5``   ``vcdl_pair_5`` after RC extraction        552        79   1.235  1.331   +8 %
``schematic_10``  ``vcdl_pair_10`` from the tiler            487        134  1.276  1.293   +1 %
``extracted_10``  ``vcdl_pair_10`` after RC extraction       919        134  2.450  2.220   -9 %
================  =========================================  =========  ===  =====  ======  =====

The coefficients are a = 2.146 us an equation and b = 1.851 us a MOS device. The fitted range is 289 to 919 equations and 79 to 134 MOS devices at exactly those solver options. A run outside it gets no ``cost_s_per_clock``, and its row fails with the reason in the post log, until the model is fitted again. Row ``cost_fit_current`` fails when a circuit of the fit no longer has the equations, MOS devices or solver options that the model records, so a change to either pair or to the bench's options asks for a new fit. Most of the cost an iteration follows the equations: of the 0.766 ms fitted for ``schematic_5``, 0.620 ms is the equations' term.

On the extracted ``vcdl_pair_5`` the model predicts the costs below. Three later whole runs measured the seconds beside them: one of ``make cost-check``, and the runs of ``signoff/tiles.toml`` in two runs of ``.ci/run``, each on a clean clone of this change. The check run's prediction used the iterations of its own extraction (below), 3.397, 3.330 and 3.563 s.

======  ==================  ==============  =========  ==========  ========  ========
corner  iterations a clock  points a clock  predicted  cost-check  CI run 1  CI run 2
======  ==================  ==============  =========  ==========  ========  ========
tt      2558.4              747.8           3.404 s    3.366 s     3.988 s   4.021 s
ss      2507.6              710.6           3.337 s    3.495 s     3.921 s   4.364 s
ff      2673.8              762.8           3.558 s    3.398 s     3.717 s   4.557 s
======  ==================  ==============  =========  ==========  ========  ========

The pair's prediction thus lies within 0.77 to 1.05 of the measured seconds, inside the 30 % that the cross-check allows, in all three runs. The other three circuits, each measured once a corner while the pair runs five clocks, read from 0.63 to 1.38 of their predicted seconds, and the check of ``benches/cost_fit.py``, which holds every circuit to 0.7 to 1.3, fails on each of the three runs. The machine's speed moves over time even when nothing else runs: in a one-off probe the deck of ``schematic_5`` took 1.54 to 2.44 s in four runs one after the other on an otherwise idle machine. The second CI run was the slowest, and there ``extracted_10`` took up to 3.54 ms an iteration, 1.44 times the worst of the fit's runs.

The three runs of the fit gave the same counts to the last digit for every circuit. The extraction itself is not always the same. Over the eleven whole runs made for this section, Magic's resistance extraction inside sign-off gave ``vcdl_pair_5`` in two versions and ``vcdl_pair_10`` in four, which differ in how the taps of one net are joined to the devices on it (for ``vcdl_pair_5``, the two taps of END1 on the last offset stage's output inverter are exchanged). The check run's version of ``vcdl_pair_5`` takes 2553 instead of 2558.4 iterations a clock at tt, so its predicted cost is 3.397 s instead of 3.404 s, and the versions of ``vcdl_pair_10`` differ by up to 6 iterations a clock. The simulator gave equal counts wherever the extracted netlist was the same.
