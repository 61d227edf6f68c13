.. ===========================================================================
.. cap_array.rst  Datasheet of the MiM capacitor arrays
.. ===========================================================================

==================================
Capacitor Arrays: Datasheet
==================================

1 Circuit
=========

A ``cap_array`` tile is a grid of ``cap_unit`` cells that holds the two capacitors of the charge-sharing integrator, C_s and C_H, on one common bottom plate. The outer ring of units are dummies. Of the inner units, ``split`` belong to C_s and the rest to C_H. The C_s units sit in the column left of a routing channel through the middle of the array (for an even count of inner columns, on both sides of that channel), point-symmetric about the centre, so both capacitors share the array's centroid and a linear gradient of the MiM density cancels in the share ratio.

Units are placed on an 8.04 um pitch, 0.24 um apart. Abutted shields would form one Metal1 plate wider than the 30 um that Slt.c allows without slits, and Magic has no slit layer, so each unit keeps its own shield and Metal1 bridges join them into one plate on VSS. The gap is the wide-metal spacing of M1.e.

The wiring is drawn as follows.

- The bottom plates are joined into one Metal5 sheet (BOT). In the integrator BOT is tied to VSS.
- The top plates of C_H are joined on TopMetal1 across the gaps between them.
- Each C_s plate has a TopVia2 and a TopMetal2 pad into the channel on its right. A TopMetal2 strap in that channel carries S to the top edge. No C_H bridge crosses the channel above the lowest C_s unit.
- A TopMetal2 strap in the channel left of the C_s column carries H from the lowest C_H unit of that column to the bottom edge.
- The dummies' top plates are bridged on TopMetal1 and tied to BOT through a TopVia1 at the left and right edges, 0.96 um outside the units and 1.12 um from the nearest MiM contact.

Neither strap runs over a plate of the other capacitor. The tiler refuses a split whose C_H units could not all reach the H strap without crossing the S channel.

The tiler takes the parameters below. It runs in Magic with the cell's name in ``TILE`` and the parameters in ``TILE_ARGS`` (for example ``TILE=cap_array_11x11 TILE_ARGS="11 11 1"``), writes ``build/mag/CELL.mag`` and ``build/tiles/CELL.spice`` from the same placements and stops with an error, writing nothing, on a parameter out of range.

=========  ==================================================================================
parameter  range
=========  ==================================================================================
rows       units from bottom to top, dummies included, at least 5
columns    units from left to right, dummies included, at least 5
split      units of C_s, at least 1; odd only with an odd count of inner rows and columns
=========  ==================================================================================

2 Cells and Ports
=================

Two arrays are signed off in ``signoff/tiles.toml``. ``cap_array_11x11`` is the integrator's array: the largest C_H that fits the 8000 um2 budget of the C_s and C_H arrays (Architecture and Plan, section 4.2), with one unit of C_s for the smallest share ratio. ``cap_array_5x6`` is a small array with an even count of inner columns, where C_s lies on both sides of the channel.

=====================  ==========  ===============  ==========  =========  =========
cell                   parameters  size (um)        area (um2)  C_s units  C_H units
=====================  ==========  ===============  ==========  =========  =========
``cap_array_11x11``    11 11 1     90.12 x 88.20    7948.6      1          80
``cap_array_5x6``      5 6 2       49.92 x 39.96    1994.8      2          10
=====================  ==========  ===============  ==========  =========  =========

The ports are listed in the following table.

=====  ==========  ===========================================  =============================
port   layer       place                                        function
=====  ==========  ===========================================  =============================
S      TopMetal2   top edge, end of the S strap                 top plate of C_s
H      TopMetal2   bottom edge, end of the H strap              top plate of C_H
BOT    Metal5      left edge of the bottom-left unit            common bottom plate, dummies
VSS    Metal1      bottom edge of the bottom-left unit          shield and substrate tie
=====  ==========  ===========================================  =============================

3 Performance
=============

The capacitor-array bench (``benches/cap_array.sp``) runs on both extracted arrays at once, with a source on every plate. S and H are driven in quadrature in one AC run at 1 MHz, so that the current into BOT gives C_s in its imaginary part and C_H in its real part, and the currents of S and H give each plate's total and the coupling between them. BOT is driven alone in a second run. The share ratio a = C_s / (C_s + C_H) is taken from the plates, and the step ratio with BOT tied to VSS adds each plate's shield capacitance to its plate and the S to H coupling to C_s, which is how the coupling enters a precharged share. The hand value of a unit is the corner's ``cap_carea`` on 6 x 6 um plus the model's 40 aF/um of edge.

The figures below come from ``signoff run signoff/tiles.toml`` at 27 C. The wiring capacitances do not follow the passive corners in Magic's extraction.

===========================================  =========  =========  =========  =====
figure of ``cap_array_11x11``                tt         ss         ff         unit
===========================================  =========  =========  =========  =====
C_s                                          57.43      62.83      52.03      fF
C_H                                          4516       4948       4084       fF
share ratio a                                0.012556   0.012537   0.012578
step ratio with BOT on VSS                   0.013841   0.013711   0.013999
C_s over 1 unit of the kit                   1.045      1.041      1.050
C_H over 80 units of the kit                 1.027      1.025      1.030
S to H coupling                              3.58       3.58       3.58       fF
S to shield                                  2.38       2.38       2.38       fF
H to shield                                  3.64       3.64       3.64       fF
BOT to shield                                100.3      100.3      100.3      fF
===========================================  =========  =========  =========  =====

===========================================  =========  =========  =========  =====
figure of ``cap_array_5x6``                  tt         ss         ff         unit
===========================================  =========  =========  =========  =====
C_s                                          112.76     123.56     101.96     fF
C_H                                          566.6      620.6      512.6      fF
share ratio a                                0.16598    0.16604    0.16591
step ratio with BOT on VSS                   0.17122    0.17082    0.17169
C_s over 2 units of the kit                  1.026      1.024      1.029
C_H over 10 units of the kit                 1.031      1.028      1.034
S to H coupling                              2.64       2.64       2.64       fF
S to shield                                  1.45       1.45       1.45       fF
H to shield                                  1.64       1.64       1.64       fF
BOT to shield                                30.3       30.3       30.3       fF
===========================================  =========  =========  =========  =====

Over 40 mismatch samples at tt the spread of a in ``cap_array_11x11`` is 0.149 % of its mean (a from 0.012509 to 0.012586). The kit draws each unit's capacitance with a sigma of 1 % over the square root of its area in um2, 0.167 % for 36 um2. With the wiring fixed, that gives (1 - a) times the root sum of squares of 0.160 % for C_s and 0.018 % for C_H, or 0.159 %. The 40 samples read 6 % below it, inside their own sampling error of about 11 %.

The plate ratios exceed one unit count of the kit by 2.5 to 5 % because Magic extracts the fringe of each top plate to the Metal5 sheet and the TopMetal2 straps beside the MiM devices. The S to H coupling comes mostly from the S strap, which runs 0.22 um beside C_H plates over the channel, and from the sidewalls of the TopMetal1 plates round each C_s unit. Its share in the step is 6 % of C_s in ``cap_array_11x11``.

4 Integrator Sizing
===================

Architecture and Plan, section 4.2, budgets 8000 um2 for C_s and C_H at about 1.5 fF/um2, which the reviews took as a C_H of about 12 pF. The drawn unit gives 54.96 fF in 64.6 um2 of pitch, and the dummy ring and the dummy ties leave 4.57 pF of C_s and C_H in the 7948.6 um2 of ``cap_array_11x11``, 0.575 fF/um2. The hold-leakage drift of section 3.3 on this C_H is therefore 2.6 times that on 12 pF.

With a step ratio of 0.0138 an up share from a V_CAL of 0.1 to 0.2 V moves V_CAL by 2.8 to 4.2 mV and a down share by 1.4 to 2.8 mV. At the K of 0.26 to 0.35 that section 3.4 expects, the larger of the two is 0.7 to 1.5 mV referred to V_ED, above the r of 0.5 mV in the step budget of section 3.2. One unit of C_s is the smallest that the array can hold, so the fine step must come from a smaller C_s outside this array, a larger unit or a larger area. This remains open for the integrator under ``unbuilt:block/socl``.

5 Verification
==============

Both arrays are clean in DRC, LVS and extraction in ``signoff run signoff/tiles.toml``, where the rows ``cap_array_hand_s``, ``cap_array_hand_h``, ``cap_array_hand_s_small`` and ``cap_array_hand_h_small`` hold each capacitor within 10 % of its units at every corner, and ``share_spread`` holds the spread of a under 1 %. The arrays are extracted with capacitance only, because Magic's resistance extraction can fail on cells without a MOS. The kit's KLayout LVS deck matches both (``make checks``), the shorted dummies included, and the guard-ring and shield check finds one Metal1 shield on VSS under every MiM.

The bench reads the extracted netlist exactly. On ``cap_array_5x6`` at tt, C_s equals two units of 54.96 fF plus the 2.84 fF of wiring that Magic puts between S and BOT, and C_H ten units plus 16.98 fF. A first version of the bench, which drove each plate in its own run on the same extracted netlists at tt, gave the same figures to five digits. That run was made once and is not repeated by a project script. The tests of the bench (``tests/test_cap_array_bench.py``) use stand-in arrays of known, unequal capacitances with C_s below C_H in one and above it in the other, and a missing or garbled netlist. The tiler's tests (``tests/test_tilers.py``) hold the centroid of both capacitors at the array's centre for four sizes and refuse every parameter just past its range.
