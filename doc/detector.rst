.. ===========================================================================
.. detector.rst  Datasheet of the envelope-detector tiles
.. ===========================================================================

==================================
Envelope Detector Tiles: Datasheet
==================================

1 Circuit
=========

The envelope detector is a ladder of N ``rectifier_stage`` leaves in one abutted row. The OUT node of each stage is the IN node of the next. The first IN is the ladder's foot VREF, and the last OUT is the output V_ED. The coupling capacitors alternate between RF_IN and VSS, so that every diode sees the coupled RF swing at its anode or at its cathode and V_ED itself is coupled to VSS. The stage count is therefore even. At baseband the ladder is a chain of N zero-bias conductances from VREF to V_ED, and the rectified current of every diode charges V_ED upwards, so a detected 1 raises V_ED and slows VCDL1.

The ``detector`` tiler takes one parameter, the stage count, which must be even and at least 2. It runs in Magic like the VCDL tilers, for example ``TILE=detector_4 TILE_ARGS=4``, writes ``build/mag/CELL.mag`` and ``build/tiles/CELL.spice`` from the same placements, and writes nothing on a count out of range. The tiler's default, as in the reference paper, is 20 stages, and the core uses 4 (section 3).

The ports are given in the following table.

=====  ======  ===================  ==============================================
port   metal   place                function
=====  ======  ===================  ==============================================
RF_IN  Metal5  top bus, left end    433 MHz input from the matching network
VED    Metal2  right edge, y 4.0    output, DC-coupled to the VCDL1 tuning input
VREF   Metal2  left edge, y 4.0     foot of the ladder, tied to VSS in the core
VSS    Metal1  bottom rail          diode bodies, substrate tie, VSS-coupled plates
=====  ======  ===================  ==============================================

Each bottom plate rises on Metal5 above the row. Plates coupled to RF_IN join a Metal5 bus at the top of the cell. Plates coupled to VSS end on a Metal4 bus below it, which drops to the ground rail in a 2 um column right of the last stage. The diodes sit in the substrate beside the row's tie, so the tile holds no isolated well, and the ring of the ``ed`` block is drawn around the whole tile.

2 Cells
=======

The tiler is signed off at the core's count and at its default, with RC extraction at tt, ss and ff (``signoff run signoff/tiles.toml``). Both cells are clean in DRC and LVS there, and in the kit's KLayout LVS deck (``make checks``). Both are 8.70 um high.

===============  ======  ==========  ==========
cell             stages  width (um)  area (um2)
===============  ======  ==========  ==========
``detector_4``   4       36.80       321.53
``detector_20``  20      176.00      1536.7
===============  ======  ==========  ==========

3 Stage Count
=============

A zero-bias diode conducts only leakage, so the ladder's output resistance is N / g0 and its settling is slow. The dominant time constant of an N-section ladder with an open end is 1 / (4 sin^2(pi / (2 (2N + 1)))) section time constants C / g0, which is 8.3 for N = 4 and 170 for N = 20, and the VCDL1 tuning branch on V_ED adds to the last node. V_ED must settle with a time constant under 0.2 ms, a fifth of a chip, at every corner. At ss the section time constant is 18.4 us (datasheet of the rectifier stage), so 4 stages settle in about 160 us and 6 stages would take about 330 us. The core therefore uses 4 stages, the largest even count that settles at ss. The estimate of 0.4 N^2 sections in the rectifier stage's datasheet is low for short ladders, and five unloaded stages take 12.3 sections, or 227 us at ss. An odd count would leave either the first diode without a swing or the RF carrier on V_ED.

The load is the VED input of the extracted ``vcdl_pair_5``, whose gates present 25.9, 17.7 and 31.9 fF at tt, ss and ff, and 28.2 fF at ss and 0.5 V. These loads come from one ``.ac`` run of the schematic pair, which no project script repeats. The resized pair's VCDL1 branch has 1.5 times the gate area of the first pair's, which added 7.1 fF and 8.9 us at ss and 0.4 V and 10.2 fF and 15.4 us at ss and 0.5 V, where the branch gates invert further. The settling rows keep 14 % of margin at ss and 0.4 V and 4 % at ss and 0.5 V, so about 5 fF more on V_ED would use the margin up at 0.5 V.

4 Performance
=============

The detector bench holds both cells, each with V_ED loaded by its own extracted ``vcdl_pair_5`` (LAUNCH and VCAL at 0 V). The baseband pole is the frequency where the output impedance falls 3 dB below its low-frequency value, with RF_IN and VREF at AC ground, and the time constant is 1 / (2 pi f). The coupling is the 433 MHz swing of an RF-coupled inner node over RF_IN. The conversion is the open-circuit rise of V_ED, taken as the ladder's short-circuit current at 433 MHz times the output resistance (section 5). The square law is N (x A)^2 / (4 n V_T), with the measured coupling x and n = 1.2. The figures below come from ``signoff run signoff/tiles.toml`` at 27 C and 0.4 V.

===============================================  ========  ========  ========  =====
figure of ``detector_4``                         tt        ss        ff        unit
===============================================  ========  ========  ========  =====
baseband pole                                    4301      928.1     17501     Hz
output time constant                             37.0      171.5     9.09      us
output resistance                                0.401     1.914     0.0977    Gohm
V_ED without a carrier                           0.435     0.419     0.355     mV
coupling of RF_IN to an inner node               0.744     0.759     0.726
ladder factor                                    0.911     0.917     0.903
short-circuit current at 4 mV on RF_IN           0.620     0.137     2.38      pA
conversion at 4 mV on RF_IN                      0.249     0.263     0.233     mV
conversion at 8 mV on RF_IN                      0.997     1.055     0.933     mV
conversion at 16 mV on RF_IN                     4.02      4.26      3.76      mV
square law at 4 mV                               0.285     0.297     0.272     mV
conversion over the square law                   0.872     0.885     0.857
RF_IN amplitude for a 3 mV output                13.8      13.4      14.3      mV
sensitivity at the antenna, 28 dB passive gain   -55.2     -55.4     -54.9     dBm
===============================================  ========  ========  ========  =====

The supply of the load moves the time constant, because the branch gates invert further at a higher rail. The time constant is given below for each supply.

=========  ========  ========  ========  =====
supply     tt        ss        ff        unit
=========  ========  ========  ========  =====
0.35 V     34.7      161.1     8.79      us
0.40 V     37.0      171.5     9.09      us
0.50 V     39.6      191.6     9.41      us
=========  ========  ========  ========  =====

The same bench gives the following figures for the tiler's default.

===============================================  ========  ========  ========  =====
figure of ``detector_20``                        tt        ss        ff        unit
===============================================  ========  ========  ========  =====
baseband pole                                    274.9     55.5      1181      Hz
output time constant                             579       2867      134.8     us
output resistance                                1.97      9.31      0.484     Gohm
V_ED without a carrier                           2.13      2.03      1.75      mV
ladder factor                                    0.864     0.874     0.851
conversion at 4 mV on RF_IN                      1.16      1.22      1.09      mV
conversion at 8 mV on RF_IN                      4.64      4.89      4.36      mV
RF_IN amplitude for a 3 mV output                6.43      6.27      6.64      mV
sensitivity at the antenna, 28 dB passive gain   -61.8     -62.1     -61.6     dBm
===============================================  ========  ========  ========  =====

Twenty stages convert about 4.7 times as much as four and reach 3 mV at about 6.4 mV on RF_IN, or -61.8 dBm at the antenna at tt. The plan estimated 4.3 mV and -65 dBm for an unloaded ladder, which leaves out the coupling of 0.74 and the ladder factor. Their time constant misses the 0.2 ms bound at tt and ss, so the core uses four stages, which need about 14 mV on RF_IN for a 3 mV step, or -55 dBm at the antenna.

V_ED sits 0.36 to 0.44 mV above VREF without a carrier at 0.4 V, because the gates of the VCDL1 branch leak into it through the output resistance. At ss and 0.5 V it rises to 2.23 mV. The offset is static, and the calibration loop takes it out with the rest of the offset of path 1.

The bench costs 19 to 22 CPU-seconds at each corner and supply, nearly all of it in the transients.

5 Simulation
============

The rectified currents are femtoamperes to picoamperes under tens of nanoamperes of 433 MHz displacement current, and the bench measures them as the rectifier bench does (datasheet of the rectifier stage, section 5). VREF and V_ED are held at 0 V. Each amplitude runs 41 cycles at 32 points a cycle, once with the carrier and once with it inverted, at reltol = 1e-6 and abstol = 1e-18. The charge through each end is read at cycles 20 and 40, and the mean of both runs cancels the displacement charge at the window ends. Over 20 cycles the inner nodes move by microvolts, so each end carries the rectified current of its own end diode. With the alternating coupling the first diode sees the swing at its cathode and the last at its anode. Row ``detector_rf_step`` holds the current at 64 points a cycle within 1 % of the figure at 32.

The mean of the two end currents reads high on its own. A held end sees the whole swing of its coupled neighbour, while an inner diode loses the few percent of the swing that reach its uncoupled node (5.8 % of RF_IN on the schematic at tt, and 2.7 % at the open V_ED). A diode rectifies the square of the swing across it, so the bench scales the end currents by the ladder factor, the mean square swing across the diodes of the open, loaded ladder over that across the two held end diodes, both from ``.ac`` at 433 MHz. The factor is 0.90 to 0.92 for four stages and 0.85 to 0.87 for twenty. Four schematic stages held at both ends until the ladder settled gave 6.4 % less current than the unscaled ends at tt, where the factor of the held ladder, 0.929, predicts 7.1 %. The swings above, that settled run and the factor of 0.929 come from one-off probes of the schematic ladder at tt, which no project script repeats.

The transients run without the loads, which hold some 85 % of the nodes. V_ED is held there, and a load only adds its own gate current, which bypasses the sense source.

6 Cross-checks
==============

The time constant is compared with the dominant mode of the ladder, computed once from the section conductance and capacitance of the rectifier bench and the schematic load of section 3 by an eigenvalue calculation that no project script repeats. That estimate gives 35.7, 171 and 8.6 us at tt, ss and ff, 4 to 5 % above the bench.

The conversion at 4 mV is 0.86 to 0.89 of the square law at every corner (row ``detector_square_law``, 0.75 to 1.25). The law takes the swing of an RF-coupled node, while the ladder factor of about 0.91 gives the mean swing across a diode, and the leaf's diode has an ideality of 1.49 with the swing at its anode and 1.07 at its cathode, 1.25 on average, against the 1.2 of the law. Together these give 0.87.

The conversion at 8 mV is compared once with a direct 433 MHz transient of the extracted ``detector_4`` at tt (``make detector-transient``, outside CI). V_ED starts at rest, without the VCDL1 branch, and the run goes on in chunks of 20 us until the exponential approach of the chunk means leaves less than 5 % of the rise to come. It settled at 80 us to 0.946 mV with 4.6 % to come, and its extrapolated final value is 0.992 mV, against 0.997 mV from the bench. The run takes 222 CPU-seconds. On the schematic netlists the same run settled to the same rise within 0.1 % with the branch on V_ED, which took 3694 CPU-seconds against 171 without it.
