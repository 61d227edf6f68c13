.. ===========================================================================
.. guard_rings.rst  Datasheet of the PMOS and NMOS guard-ring leaves
.. ===========================================================================

=======================================
Guard Rings: Datasheet
=======================================

1 Construction
==============

``guard_ring_p`` is an N-tap ring for PMOS devices: a closed n-well band, a closed n+ tap in it and a closed Metal1 ring on one row of contacts round the tap, all on VDD. Its interior is empty, and the contents bring their own n-well.

``guard_ring_n`` is a P-tap ring for NMOS devices in a p-well isolated by nBuLay. One nBuLay rectangle lies under the whole ring and interior. A closed n-well band runs over the nBuLay's edge, and its n+ tap and Metal1 ring tie the n-well and the nBuLay to VDD. Inside the band a closed p+ tap with its Metal1 ring ties the isolated p-well to VSS. Magic extracts the p+ tap and the isolated p-well as the VSS node, apart from the substrate outside the ring: an NMOS drawn in the interior gets VSS as its bulk, and one drawn outside gets the substrate.

Both rings hold no device. Their netlists, ``leaves/guard_ring_p.spice`` and ``leaves/guard_ring_n.spice``, are empty subcircuits.

The procedures in ``leaves/guard_ring.tcl`` paint either ring at any outer size into the edit cell, with the lower-left outer corner at (0, 0). A tiler places its contents in the clear interior window that they report.

====================================  ==============================================
procedure                             result
====================================  ==============================================
``ring::p width height``              N-tap ring, port VDD
``ring::n width height``              P-tap ring in nBuLay, ports VSS and VDD
``ring::band p`` or ``n``             band width, outer edge to clear interior, um
``ring::window kind width height``    clear interior {left bottom right top}, um
====================================  ==============================================

2 Drawn Rules
=============

Every band is drawn at a fixed offset from the outer edge. Each tap is one contact wide: a 0.16 um cut with 0.07 um of Activ round it (Cnt.c, 0.07 um) and Metal1 over the whole tap, 0.07 um round the cut (M1.c1, 0.05 um). Cuts are spread evenly along each side at a space of at least 0.18 um (Cnt.b).

The offsets of ``guard_ring_p`` are given in the following table, in um.

==========================  ==============  ===========================================
layer                       offset          rule that sets it
==========================  ==============  ===========================================
n-well band                 0.00 to 0.78    NW.e, 0.24 past the tap on both sides
n+ tap, Metal1              0.24 to 0.54    NW.e, n-well enclosure of the tap 0.24
clear interior              from 0.78
==========================  ==============  ===========================================

The offsets of ``guard_ring_n`` are given in the following table, in um.

==========================  ==============  ===========================================
layer                       offset          rule that sets it
==========================  ==============  ===========================================
n-well band                 0.00 to 1.05    nmosi.c, 0.39 short of the p+ tap
n+ tap, Metal1              0.24 to 0.54    NW.e, n-well enclosure of the tap 0.24
nBuLay                      from 0.20       nmosi.b, 1.24 outside the p+ tap
p+ tap, Metal1              1.44 to 1.74    nmosi.b and nmosi.c
pSD, written by Magic       1.41 to 1.77    pSD.c1, 0.03 round the p+ tap
clear interior              from 1.74
==========================  ==============  ===========================================

The p+ tap sits 1.24 um inside the nBuLay's edge (nmosi.b, 1.24 um) and 0.39 um inside the n-well band (nmosi.c, 0.39 um). The n-well and the nBuLay then overlap by 0.85 um all round, an unbroken ring over the 0.62 um of nmosi.d. The nBuLay starts 0.04 um outside the n+ tap, so the tap lies wholly on the nBuLay, and the n-well reaches 0.20 um past the nBuLay's edge. The nBuLay is 3.08 um wider than the window each way, so at least 4.08 um wide in the smallest ring that the procedures paint (NBL.a, 1.0 um). Magic writes it to GDS 32/0 as drawn.

Both n-well bands are narrower than 2.99 um, so the kit generates no nBuLay under them. A tiler keeps the same bound where contents' n-wells merge with the band of ``guard_ring_p``, or else keeps them 0.62 um from it (NW.b).

Around ``guard_ring_n`` the nBuLay edge lies 0.20 um inside the cell edge. Unrelated N+ Activ stays 0.80 um outside the cell (NBL.e, 1.0 um from nBuLay), unrelated P+ Activ 0.30 um (NBL.f, 0.5 um) and an n-well of another net 2.0 um (NBL.d, 2.2 um). Contents in the window lie 1.54 um inside the nBuLay and 0.69 um from the n-well, clear of nmosi.b and nmosi.c.

3 Cell and Ports
================

Each port is labelled on the bottom side of its Metal1 ring. The whole ring is one net, so a tiler may connect to any side.

=====  =======  ================================  ==========================================
port   layer    place                             function
=====  =======  ================================  ==========================================
VDD    Metal1   ``guard_ring_p``: n+ tap ring     n-well tie, power
VSS    Metal1   ``guard_ring_n``: inner p+ ring   isolated p-well tie, ground
VDD    Metal1   ``guard_ring_n``: outer n+ ring   n-well and nBuLay tie, power
=====  =======  ================================  ==========================================

4 Sizes
=======

Four cells are drawn, a small and a wide one of each ring. The window is the clear interior {left bottom right top} in um, the interior its width and height, and the share its area over the cell's area.

=====================  ==========  ========================  ==============  ==========  =====
cell                   size (um)   window (um)               interior (um)   area (um2)  share
=====================  ==========  ========================  ==============  ==========  =====
``guard_ring_p``       10 x 8      0.78 0.78 9.22 7.22       8.44 x 6.44     80          0.68
``guard_ring_p_wide``  40 x 16     0.78 0.78 39.22 15.22     38.44 x 14.44   640         0.87
``guard_ring_n``       14 x 12     1.74 1.74 12.26 10.26     10.52 x 8.52    168         0.53
``guard_ring_n_wide``  40 x 20     1.74 1.74 38.26 18.26     36.52 x 16.52   800         0.75
=====================  ==========  ========================  ==============  ==========  =====

The interior areas are 54.4, 555.1, 89.6 and 603.3 um2 in the order of the table. The nBuLay of ``guard_ring_n`` is 13.6 x 11.6 um (157.8 um2), and that of ``guard_ring_n_wide`` 39.6 x 19.6 um (776.2 um2). The procedures refuse a ring whose window would be under 1 um across.

5 Junction Leakage
==================

The isolated p-well of ``guard_ring_n`` sits on the nBuLay, which the n-well ring holds at VDD. Its two junctions (isolated p-well to nBuLay, nBuLay to substrate) are reverse biased by the supply and leak from VDD. Neither Magic's extraction nor the KLayout deck puts them in a netlist, so their current was taken from the kit's ``isolbox`` model at the ring's outer size, which is 0.4 um larger than the nBuLay each way and so errs high (``make ring-leakage``, tt diode models, gmin 1e-18). The table below gives the supply current.

==========================  ===========  ===========
ring                        27 C         85 C
==========================  ===========  ===========
``guard_ring_n``, 14 x 12   2.7 fA       4.7 pA
``guard_ring_n_wide``       7.1 fA       15 pA
==========================  ===========  ===========

Almost all of it flows from the nBuLay into the substrate. Even at 85 C this is four orders of magnitude below the core's 100 nA, so the missing junctions do not change any current figure. The junctions of ``guard_ring_p`` are the ordinary n-well diode, which is left out of the netlists for the same reason.

6 Verification
==============

The four cells are clean in the kit's KLayout DRC deck and in Magic's DRC (``signoff run signoff/leaves.toml``). Neither LVS tool can compare a cell that holds no device. Sign-off's LVS refuses the schematic ("the schematic holds no device"), and the kit's KLayout LVS deck purges the empty circuit before the comparison. Both items stand open in ``signoff/pending`` with reasons that start with 'tool:'. The guard-ring and shield check takes their place: it finds each tap ring closed and tied to its own labelled net, the n+ and p+ rings of ``guard_ring_n`` on two different nets, and the p+ ring over nBuLay inside the n-well ring.
