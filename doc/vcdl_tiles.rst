.. ===========================================================================
.. vcdl_tiles.rst  Datasheet of the VCDL tiles
.. ===========================================================================

=========================
VCDL Tiles: Datasheet
=========================

1 Circuit
=========

A VCDL tile is one row of delay-stage leaves between two end dummies, with the tuning branches below the row. The rails, the bias rails VB1 and VB2 and the signal tracks run through every leaf by abutment. The tiler draws the ties from each branch up to the row, the tracks over the end dummies and the ports, and writes the layout and its netlist from the same list of placements.

The ``vcdl`` tiler builds one line of N ``dstage_single`` stages on track A, starved from VB1, with one ``vcdl_branch`` centred below the row. The VB2 rail reaches no device in a single line and is tied to VSS, so it shields like the rails beside it. This line serves the ring oscillator and can serve as an offset VCDL of its own.

The ``vcdl_pair`` tiler interleaves VCDL1 and VCDL2 along one row as N ``dstage_pair`` cells (ABAB), followed by the offset VCDL of path 1 on track A. The offset stages starve from VB1, so V_ED tunes them with VCDL1. The core's pair takes one plain ``dstage_single`` as its offset VCDL. Track B carries the end of path 2 over the offset stages, so END1 and END2 leave side by side at the right edge. LAUNCH joins tracks A and B in Metal3 over the left dummy. The two branches sit face to face below the middle of the row, ``ved_branch`` feeding VB1 and ``vcal_branch`` feeding VB2.

Each branch of the pair feeds its bias rail from a p-channel stack through a mirror diode of two 4/16 um devices in series. In ``ved_branch`` both stack devices are tuned by V_ED. In ``vcal_branch`` all three stack devices have their gates at VSS, and a short switch gated by V_CAL bypasses the device at VDD. At V_CAL = 0 the switch shorts that device, so the VCDL2 branch carries about the VCDL1 branch's current. As V_CAL rises the switch turns off, the third device cuts the branch current by about a quarter, and VCDL2 slows by its authority A (section 4). The switch's gate of 0.075 um2 is the only gate on V_CAL, so the current into V_CAL stays below 0.1 pA (section 5).

The devices of the two branches are given in the following table. Sizes are W/L in um.

===========  ===============  =============  ===========  ===============================
device       leaf             type           W/L          gate
===========  ===============  =============  ===========  ===============================
XT1, XT2     ``ved_branch``   sg13_lv_pmos   0.185/12.25  VT (V_ED)
XF1          ``vcal_branch``  sg13_lv_pmos   0.185/12.25  VSS, bypassed by XS
XF2, XF3     ``vcal_branch``  sg13_lv_pmos   0.185/12.25  VSS
XS           ``vcal_branch``  sg13_lv_pmos   0.15/0.5     VCAL
XD1, XD2     both             sg13_lv_nmos   4/16         VB, in series
===========  ===============  =============  ===========  ===============================

The tilers take the parameters below.

===============  ===========================================================  ==================
tiler            parameter                                                    default
===============  ===========================================================  ==================
``vcdl``         stages, at least 1                                           none
``vcdl_pair``    stages, at least 1                                           none
``vcdl_pair``    offset stages, at least 1                                    none
``vcdl_pair``    offset leaf, ``dstage_offset`` or ``dstage_single``          ``dstage_offset``
===============  ===========================================================  ==================

A tiler runs in Magic with the cell's name in ``TILE`` and the parameters in ``TILE_ARGS``, for example ``TILE=vcdl_pair_5 TILE_ARGS="5 1 dstage_single"``. It writes ``build/mag/CELL.mag`` and ``build/tiles/CELL.spice`` and stops with an error, writing nothing, on a parameter out of range.

2 Cells and Ports
=================

Each tiler is signed off at the core's stage count and at twice that count, with RC extraction at tt, ss and ff (``signoff run signoff/tiles.toml``). Each cell below is clean in DRC and LVS there, and in the kit's KLayout LVS deck (``make checks``). The two branch leaves are signed off as leaves in ``signoff/leaves.toml`` and measure 48.72 x 4.70 um each. The diffusion of each mirror diode is 33 um long, so it has a substrate tie at each end, and no part of it lies more than 16.67 um from one (Own Layout Checks, section 4).

=================  ==========================  ==========  =========================================
cell               parameters                  area (um2)  ports
=================  ==========================  ==========  =========================================
``vcdl_5``         5                           572.89      IN OUT VT VFIX VDD VSS
``vcdl_10``        10                          981.71      IN OUT VT VFIX VDD VSS
``vcdl_pair_5``    5, 1 ``dstage_single``      1167.5      LAUNCH END1 END2 VED VCAL VDD VSS
``vcdl_pair_10``   10, 2 ``dstage_single``     2154.8      LAUNCH END1 END2 VED VCAL VDD VSS
=================  ==========================  ==========  =========================================

The single lines are 9.10 um high and the pairs 9.99 um, because the mirror diodes of the pair's branches are 4 um wide. The ports lie as follows.

==========================  ======  =====================================================
port                        metal   place
==========================  ======  =====================================================
IN, LAUNCH                  Metal2  left edge, track A (LAUNCH on track B too)
OUT, END1                   Metal2  right edge, track A
END2                        Metal2  right edge, track B
VT, VED, VCAL               Metal1  gate strip of the tuned device, below the row
VFIX                        Metal1  fixed stack of the branch (``vcdl`` only)
VDD, VSS                    Metal1  rails of the row, full width
==========================  ======  =====================================================

3 Performance
=============

The tile bench (``benches/tile.sp``) runs on the extracted ``vcdl_pair_5``, with each end loaded by an input buffer of the phase detector, and launches one rising edge a clock at 2 kHz. It measures both paths with V_ED and V_CAL at 0 V, path 1 with V_ED stepped by 3 mV, and both paths at V_CAL = V_top, the top of the integrator's window. It then finds the balance point inside the window by regula falsi on ln(delay 2 / delay 1) between V_CAL = 0 and V_top, within one run, so that a mismatch sample keeps its devices throughout, and steps V_CAL by 3 mV there for the gain of VCDL2. V_top is V_CAL after eleven coarse up steps of the integrator, which scale with the rail, and is taken as 0.575 VDD (230 mV at 0.4 V) until the integrator exists.

The figures below come from ``signoff run signoff/tiles.toml``, in the first of the three runs of the fit (section 9), whose extractions differ a little. Path 2 wins at V_CAL = 0 at every corner and supply, which is the start condition of the loop.

==============================  ======  ======  ======  =======
figure                          tt      ss      ff      unit
==============================  ======  ======  ======  =======
delay, path 1                   8.287   38.29   2.321   us
delay, path 2                   7.174   33.54   1.994   us
lead of path 2                  15.5    14.2    16.4    %
gain, VCDL1 and offset (V_ED)   1.64    2.24    1.14    %/mV
gain, VCDL2 at the balance      0.256   0.254   0.246   %/mV
gain ratio K at the balance     0.156   0.113   0.216
balance point V_CAL             97.9    70.4    148.4   mV
balance point over hand value   1.001   1.000   1.006
==============================  ======  ======  ======  =======

At the supply limits the same run gives the figures below.

=========================  ========  ========  ========  ========  ========  ========  =====
figure                     tt 0.35   tt 0.5    ss 0.35   ss 0.5    ff 0.35   ff 0.5    unit
=========================  ========  ========  ========  ========  ========  ========  =====
delay, path 1              17.79     2.785     100.9     7.996     3.790     1.134     us
lead of path 2             15.2      16.3      14.6      15.7      16.3      16.6      %
gain, VCDL1 (V_ED)         1.95      1.06      2.09      1.39      1.39      0.79      %/mV
gain, VCDL2 at balance     0.226     0.251     0.171     0.252     0.242     0.230     %/mV
balance point V_CAL        84.3      155.0     81.9      111.4     121.3     215.0     mV
=========================  ========  ========  ========  ========  ========  ========  =====

The hand value of the balance point comes from a DC sweep of the VCDL2 branch current over V_CAL, with the VCDL1 branch turned off by V_ED at the rail. It is the V_CAL at which that current has fallen by the share d / A of its cut at V_top, in ln(current), and it lies within 0.9 % of the search at every corner and supply. It shares d and A with the search, so it checks that the delay follows the branch current along V_CAL and that the search lands there, not d or A themselves. The gain of VCDL2 is a small fraction of VCDL1's by design, because the calibration range of section 4 bounds the authority of V_CAL, so V_CAL moves 3.4 to 12 times as far as its effect referred to V_ED. Each input stepped alone moves the other path by at most 0.45 %. Path 1 at ss and 0.35 V (100.9 us) stays inside a quarter of the 2 kHz period (125 us), and is held against the ring oscillator's period once that block exists.

4 Calibration Range
===================

The calibration range is bounded in delay. With d = ln(tau1 / tau2) at V_ED = V_CAL = 0, A = ln(tau2(V_top) / tau2(0)) the authority of V_CAL, sigma_ln the mismatch spread of d and s = -ln(1 - h / m) the speed-up of path 2 when one of its m = 5 slow edges vanishes, the pair must hold three inequalities. Path 2 must win at the window's lower edge (d >= 2.5 sigma_ln), path 1 must win at its top edge (A - d >= 2.5 sigma_ln), and a widened VCDL2 starving NMOS must leave no balance point in the window (A - d < s). The rows of ``signoff/tiles.toml`` hold the three at every corner and supply, each at its own d, A and s, with 2.5 sigma_ln taken at the limit of ``balance_spread`` (0.125). The bench takes h from the falling launch, which passes only fast edges, as one minus the ratio of the falling to the rising delay of path 2.

The figures below come from the same run.

=============  =======  =======  =======  =======  =======  =======  =======  =======  =======
figure         tt       ss       ff       tt 0.35  tt 0.5   ss 0.35  ss 0.5   ff 0.35  ff 0.5
=============  =======  =======  =======  =======  =======  =======  =======  =======  =======
d              0.144    0.132    0.152    0.141    0.151    0.137    0.146    0.151    0.154
A              0.316    0.294    0.305    0.273    0.349    0.218    0.344    0.287    0.311
A - d          0.172    0.162    0.154    0.133    0.199    0.082    0.199    0.137    0.158
s              0.212    0.217    0.203    0.213    0.208    0.217    0.215    0.205    0.198
s - (A - d)    0.040    0.055    0.049    0.080    0.009    0.135    0.016    0.067    0.040
=============  =======  =======  =======  =======  =======  =======  =======  =======  =======

Forty mismatch samples at tt give sigma_ln = 0.0431 against the limit of 0.05, with d from 0.039 to 0.217 and A - d from 0.101 up, so path 2 wins at V_CAL = 0 and path 1 at V_top in every sample. The spreads of d and A over the nine points are c = 0.022 and 0.131. With c taken as the larger of the two, the plan's sufficient form of the inequalities does not hold. The rows take the exact form at each point instead, and all of them hold except A - d at ss and 0.35 V, 0.082 against 0.125.

A spreads because the delay does not follow the branch current with one exponent. A DC probe of the schematic VCDL2 branch with a replica starving device, its current cut from V_CAL = 0 to VDD, gives an exponent of 0.68 at ss and 0.35 V, where the bias rail sits at 38 mV, 0.84 at tt and 0.35 V, and 0.91 to 1.04 at the other points (a one-off probe that no project script repeats). The diode then runs with a drain voltage near its thermal voltage and leaves saturation, so the starving devices follow only part of the cut. d is a ratio of stage counts and does not move, so A - d falls there. The bench's ``delay_exponent``, fitted to a 3 mV step of V_ED, reads 0.67 at ss and 0.35 V and 0.81 to 1.00 elsewhere. No single cut fits all nine points with m = 5, because A - d must lie between 0.125 and s, about 0.20, while the exponent moves by a factor of 1.5.

The sizes were chosen as follows.

- The stacks of both branches have the same width, because a 0.3 um VCDL2 stack against a 0.15 um VCDL1 stack moved d from -0.15 at ff to 0.41 at ss on the schematic. Their width and length were raised from 0.15/10 um to 0.185/12.25 um at the same width over length, which took sigma_ln from 0.053 to 0.043 over 120 schematic samples and adds about 7 fF of gate on V_ED at ss, within the detector's settling margin (datasheet of the detector, section 3).
- The mirror diode is 4/32 um as two series devices, for the matching of its 128 um2. In the first pair, mismatch on its two 2/4 um diodes alone gave sigma_ln = 0.052, on the tuned stacks alone 0.040, on the starving devices alone 0.026 and on the rest 0.008 (40 schematic samples each, a one-off breakdown that no project script repeats).
- The bypassed device is one of the three in the stack, which puts A - d at tt and 0.4 V midway between 2.5 sigma_ln and s and leaves s - (A - d) above 0 at every point.
- The plain stage as offset VCDL gives d of 0.13 to 0.15, above 2.5 sigma_ln at every point. The earlier 1.5 um offset stage gave 0.25.
- The switch is 0.15/0.5 um. At 1 um length the knee of its cut moves lower, d falls to 0.13 and the current into V_CAL rises by a third.

Four designs were simulated on the schematic at the nine points before layout, each a one-off run of the tile bench's method that no project script repeats. None holds all three inequalities at all nine points, and each misses A - d >= 0.125 at ss and 0.35 V. The table below gives them with V_top at 0.575 VDD.

==========================================================  ======  =============  ===============  ==========
design                                                      d       A - d at ss    largest A - d    s there
                                                                    and 0.35 V
==========================================================  ======  =============  ===============  ==========
0.15/10 um stacks, diode 2/16                               0.15    0.079          0.194            0.214
0.15 um stacks, diode 2/8, VCDL2 stack 6 % shorter          0.20    0.079          0.218            0.215
four stages (m = 4), 0.15/10 um stacks, diode 2/16          0.19    0.037          0.153            0.274
0.185/12.25 um stacks, diode 4/32 (drawn)                   0.14    0.078          0.200            0.208
==========================================================  ======  =============  ===============  ==========

The extracted pair gives 0.082 at ss and 0.35 V. Four stages raise s to about 0.26 but also d to about 0.19, so A - d at ss and 0.35 V falls further. The row ``calrange_window_supply`` therefore stays unmet at that point and is listed in ``signoff/pending``. At 27 C the balance of a pair at ss and 0.35 V still lies inside the window, because A - d stays above 0 by 1.9 sigma_ln, so the spec's lock row at 0.35 V does not depend on it. Only the mismatch margin there is short.

The fault ``vcdl2_nmos_widened_tile`` of ``signoff/tiles.toml`` widens the starving NMOS of the first VCDL2 stage from 2 um to 16 um at 4 um length, in layout and netlist alike, in a variant of the pair cell four pitches wider. LVS stays clean and the fault must fail ``calrange_top``, which asks only that path 1 wins at V_top, so that it reads as caught only when no balance is left (review finding V3). At tt and 0.4 V it raises d from 0.144 to 0.341, so s = 0.197, and brings A - d to -0.029 (``signoff sim signoff/tiles.toml tile --corner tt`` on the patched tree). The slow-edge share h = 0.955 gives -ln(1 - h / 5) = 0.212, within 8 % of the fault's s. Shortening the device to 0.5 um instead left the current at 0.94 of its 4 um value at 90 mV of gate voltage, through the kit's reverse short-channel effect, so the fault widens it.

A is compared once with the model A = -q ln(1 - t) at tt (row ``authority_cross_check``). The cut t = 0.25 of the VCDL2 branch current comes from its operating points at V_CAL = 0 and V_top, and the exponent q = 0.889 from path 1's delay against the VCDL1 branch current for the 3 mV step of V_ED. The model gives 0.257 against the tile's 0.316, a ratio of 1.227 inside the row's 0.75 to 1.25. A factor of 2 would fall outside. At the other eight points the ratio runs from 1.04 to 1.76, so the model serves as a factor-of-2 check only, and the cut was set against the tile's own A (review finding V4).

5 Hold of V_CAL
===============

Between shares the integrator holds V_CAL on C_H, and the gate of the switch XS is the branch's only load on it. The bench measures the current into V_CAL at the balance point with the clock stopped, and holds the drift that it causes on 9 pF of C_H over 40 clocks (a counting period and the step measurement) against a third of the fine step in V_CAL, the ripple budget of 0.5 mV over K. The clock period is taken as 61 delays of path 1, which gives 2 kHz at tt, because the ring oscillator is drawn from the same stages. The figures below come from the same run as those of section 3.

==========================  ======  ======  ======  ========  ========  ========
figure                      tt      ss      ff      tt 0.35   ss 0.35   ff 0.5
==========================  ======  ======  ======  ========  ========  ========
current into V_CAL (fA)     21.8    6.2     67.3    17.9      4.5       80.6
drift over the hold (mV)    0.049   0.064   0.042   0.086     0.123     0.025
share of the budget         0.046   0.044   0.055   0.060     0.060     0.043
==========================  ======  ======  ======  ========  ========  ========

The largest share at any corner and supply is 0.064, at ff and 0.35 V. The drawn ``vcdl_branch`` with its 3 um2 tuned gate on V_CAL drew 475 fA at tt and 27 fA at ss and 0.35 V with V_CAL at 20 mV (a one-off operating-point probe of its netlist). The hold at 85 C is not run on the tile.

6 Unmet Rows
============

Four design rows of ``signoff/tiles.toml`` are missed by the resized pair, so ``signoff run signoff/tiles.toml`` ends in SIGNOFF OPEN. Each stands in ``signoff/pending`` with the figure below from the three runs of the fit (section 9), whose extractions differ a little.

===============================  =======================================  ==============  ==============
row                              figure and point                         limit           value
===============================  =======================================  ==============  ==============
``tuning_sense_vcdl2``           VCDL2 gain at the balance, 0.4 V         at least 1      0.239 to 0.256
``tuning_sense_vcdl2_supply``    the same at 0.35 V and 0.5 V             at least 0.5    0.171 to 0.254
``calrange_window_supply``       A - d at ss and 0.35 V                   at least 0.125  0.082
``pair_cost``                    CPU seconds a clock predicted            at most 2       see section 9
===============================  =======================================  ==============  ==============

The gain rows were set for the first pair, whose VCDL2 was tuned through its whole branch. With the range bounded in delay, V_CAL cuts only a quarter of the branch current, through a switch in subthreshold, so the gain of VCDL2 can reach at most about q t / (n V_T), 0.89 x 0.25 / 34 mV or 0.66 %/mV at tt, under the limit of 1 %/mV. The row at 0.4 V therefore cannot be met together with the calibration range, and the rows at the supply limits are missed by about a factor of two. ``calrange_window_supply`` is discussed in section 4. The limit of ``pair_cost`` is half of the 4 CPU-seconds a clock that the CI budget gives the whole core.

7 Findings
==========

At 27 C the calibration range bounded in delay holds at eight of the nine corner and supply points and over 40 mismatch samples, with sigma_ln = 0.0431. At ss and 0.35 V the window clears the balance by only 1.9 sigma_ln, because the mirror's exponent falls there (section 4). At 85 C and 0.35 V the window fails, because A falls further with temperature while d does not, so at ss no balance point lies inside it and the loop cannot lock, and at ff some mismatch samples have none (a one-off run outside CI of the extracted pair between two ring stages and the phase detector, which no project script repeats).

V_CAL moves 3.4 to 12 times as far as its effect referred to V_ED (K of 0.082 to 0.290). The fine step in V_CAL, the ripple budget of 0.5 mV over K, is then 1.7 to 6.1 mV, and the integrator's share ratio and hold budget follow from it. V_top at 0.575 VDD after eleven coarse up steps of a (VDD - V_CAL) asks for a coarse share ratio a of about 0.075.

The current into V_CAL of the resized branch is 4.5 to 81 fA at 27 C, at most 0.064 of the hold budget on 9 pF, against 0.47 pA at tt for the first pair's tuned gate.

The resized pair costs about as much a clock as the first one (section 9), so the core's cost remains the project's first performance problem.

8 Simulation
============

The tile bench sets ``reltol=1e-4``, ``trtol=1`` and the KLU solver, and caps the time step at 1 us. The solver study (``make tile-solver``, outside CI) ran the bench on the first drawn pair, before its branches were resized, at tt and at ss and 0.35 V, where the edges are slowest, for each setting in the table below and for a converged run (``reltol=1e-5``, 0.1 us step). The step is the output step of the transient, which ngspice also takes as the largest time step, except that 20 us leaves its own limit of a fiftieth of the run (10.1 us). The delay and gain columns give the larger deviation of the two paths from the converged run, and each CPU figure is the range of two runs of the deck alone on the machine.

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

The study has not been repeated on the resized pair. Before the study the bench cost 4.56 to 4.84 CPU-seconds a clock at tt, at ``reltol=1e-4 trtol=1`` without KLU and cap, and its gain at ss and 0.35 V was 22 % off. After it the bench costs 4.39 to 4.54 s at tt and 3.71 to 4.05 s at ss and 0.35 V. The cap undoes the saving of KLU. A sign-off run prints ``cpu_s_per_clock`` at every corner and supply, beside the solver counts of section 8.


9 Cost Model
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
``schematic_5``   ``vcdl_pair_5`` from the tiler             290        79   0.467  0.506   +8 %
``extracted_5``   ``vcdl_pair_5`` after RC extraction        550        79   0.758  0.799   +5 %
``schematic_10``  ``vcdl_pair_10`` from the tiler            488        134  0.945  0.854   -10 %
``extracted_10``  ``vcdl_pair_10`` after RC extraction       925        134  1.435  1.346   -6 %
================  =========================================  =========  ===  =====  ======  =====

The coefficients are a = 1.126 us an equation and b = 2.269 us a MOS device. The fitted range is 290 to 925 equations and 79 to 134 MOS devices at exactly those solver options. A run outside it gets no ``cost_s_per_clock``, and its row fails with the reason in the post log, until the model is fitted again. Row ``cost_fit_current`` fails when a circuit of the fit no longer has the equations, MOS devices or solver options that the model records, so a change to either pair or to the bench's options asks for a new fit. Most of the cost an iteration follows the equations: of the 0.799 ms fitted for ``extracted_5``, 0.619 ms is the equations' term. The previous fit, made before the mirror diodes of the pair's branches were tied at both ends, measured 0.935 ms for the same ``schematic_5`` in its worst run, so the machine took about half the seconds an iteration in these runs.

On the extracted ``vcdl_pair_5`` the model predicts the costs below, from the iterations of each of the three runs of the fit. The seconds that the same runs measured stand beside them.

======  ==================  ==============  ==============  =====================
corner  iterations a clock  points a clock  predicted       measured
======  ==================  ==============  ==============  =====================
tt      2737.7 to 2742.9    757.6 to 758.4  2.19 s          2.01 to 2.25 s
ss      2577.6 to 2588.3    723.7 to 724.4  2.06 to 2.07 s  1.65 to 1.81 s
ff      2717.1 to 2775.4    766.9 to 768.1  2.17 to 2.22 s  1.73 to 1.85 s
======  ==================  ==============  ==============  =====================

The measured seconds lie within 0.78 to 1.03 of the prediction, inside the 30 % that the cross-check allows. The resized pair takes about 7 % more iterations a clock at tt than the first pair (2558.4), with 550 equations against 552, so its cost in counts is about the same. ``pair_cost`` stays unmet at 2.06 to 2.22 s against 2. One more whole run (``make cost-check``) predicted 2.07 to 2.19 s for the pair and measured 0.85 to 0.92 of that. On the other three circuits of the fit it measured 0.69 to 0.98 of the prediction, and five of those nine readings lie outside the check's bounds of 0.7 to 1.3 in predicted over measured seconds, so ``make cost-check`` fails on them.

The extraction is not always the same. In every run of the fit, Magic's resistance extraction inside sign-off gave ``vcdl_pair_5`` and ``vcdl_pair_10`` in another version, which differ in how the taps of a net are joined to the devices on it, and the counts moved with it (up to 2.1 % in iterations a clock at tt, ss and ff, and one search clock more or less at ff and in some mismatch samples). The simulator gave equal counts wherever the extracted netlist was the same, in the earlier runs of the first pair.
