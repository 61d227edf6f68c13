.. ===========================================================================
.. ring_wrap.rst  Datasheet of the guard-ring wrapper tiles
.. ===========================================================================

=====================================
Guard-Ring Wrapper Tiles: Datasheet
=====================================

1 Construction
==============

The ``ring_wrap`` tiler (Architecture and Plan, section 2.2) places one instance of a built cell, its contents, and paints a guard ring around it that is sized to the contents' bounding box. The ring is either the N-tap ring of ``ring::p`` or the isolated P-tap ring of ``ring::n`` (Guard Rings: Datasheet, sections 1 and 2). The ring's outer size is the contents' box plus, on each side, the ring's band and the clearance, so the contents sit in the ring's clear window with the clearance on every side. The lower-left outer corner of the ring is at (0, 0) and the contents are placed unrotated.

Every port of the contents is labelled again in the wrapper at the same place, with the same name, layer, use and class and in the contents' port order, and the layer is painted under the label. The ring's ties follow as further ports. A tie that has the name of a port of the contents takes that port's index, so the wrapper has one port of that name, labelled on both pieces.

The tiler writes ``build/mag/CELL.mag`` and ``build/tiles/CELL.spice`` from the same parameters. The netlist includes the contents' netlist (``build/tiles`` for a tile, ``leaves`` for a leaf) and calls the contents as one subcircuit. The ring holds no device, so it adds nothing to the netlist but its ties.

The ring is drawn on Metal1 and below, so wires of the level above reach the contents over it on Metal2 and higher.

2 Parameters
============

The tiler runs in Magic like the other tilers, for example ``TILE=vcdl_5_ring_p TILE_ARGS="vcdl_5 p 1.80"``. Its parameters are given in the following table.

==========  ==================================================================
parameter   meaning
==========  ==================================================================
contents    a cell built in ``build/mag``, whose netlist has the layout's ports in the same order
kind        ``p`` for the N-tap ring (tie VDD), ``n`` for the isolated P-tap ring (ties VSS and VDD)
clearance   from the window's edge to the contents' box in um, at least the least of the kind (section 4), which is also the default
==========  ==================================================================

The tiler refuses, and writes nothing, on an unknown kind, a clearance that is negative, not a number or below the least of its kind, a contents cell without a layout or a netlist, and a netlist whose ports differ from the layout's. A clearance off the 0.005 um grid is rounded up to it, and so is the outer size. The outer size is not rounded further to whole hundredths of a micron, because ``vcdl_5_ring_p`` is clean in both DRC decks at a width of 68.055 um.

3 Ports
=======

The ports of a wrapper are given in the following table.

============================  ==========  ======================================  =============================================
port                          layer       place                                   function
============================  ==========  ======================================  =============================================
every port of the contents    its own     its own, moved with the contents        as in the contents
VDD                           Metal1      bottom side of the n+ tap ring          n-well tie, and for kind n the nBuLay tie
VSS (kind n only)             Metal1      bottom side of the p+ tap ring          isolated p-well tie
============================  ==========  ======================================  =============================================

Around a VCDL row in a ``p`` ring, VDD is labelled on the row's supply rail and on the ring, and no metal joins the two in the tile. The level above joins them, which ``signoff/tiles.toml`` states with ``joined = ["VDD"]`` for ``vcdl_5_ring_p``. In an ``n`` ring the isolated p-well joins the ring's p+ tap to the substrate ties of the contents, so VSS is one node in the tile although its two labels lie on separate metal.

4 Clearances
============

The tiler does not look into its contents, so the least clearance of each kind covers the worst case that a tile of this library brings to the window's edge. The rules that set it are given in the following table, with the value of each rule in um and the clearance it asks for.

======  =========  ===========================================================  ==========
kind    rule       distance                                                     clearance
======  =========  ===========================================================  ==========
p       NW.b1      1.80, the contents' n-well to the ring's n-well band         1.80
p       NW.b       0.62, the same where both n-wells are on one net             0.62
p       NW.d       0.31, the ring's n-well to N+ Activ of the contents          0.31
p       M1.f       0.60, the ring's tap Metal1 (0.24 um outside the window)     0.36
n       M1.f       0.60, Metal1 wider than 10 um to the ring's p+ tap Metal1    0.60
n       nmosi.c    0.39, an n-well of the contents to the ring's p+ tap         0.39
n       pSD.b      0.31, between the pSD grown 0.03 um round both p+ taps       0.37
n       pSD.j      0.30, the ring's pSD to an NFET gate of the contents         0.33
n       M1.e       0.22, Metal1 wider than 0.3 um to the ring's p+ tap Metal1   0.22
======  =========  ===========================================================  ==========

The least clearance is 1.80 um for ``p`` and 0.60 um for ``n``. For ``p`` the kit's DRC deck judges the n-well space by connectivity. No metal joins the ring's n-well to the n-well of the contents in the tile, so the deck takes the two for different nets and applies NW.b1 rather than NW.b. At 0.62 um ``vcdl_5_ring_p`` failed NW.b1 on all four sides, because the row's n-well reaches the contents' box on the left, right and top, and the tuning branch's n-well lies 0.64 um inside it at the bottom. For ``n`` the window already lies 1.54 um inside the nBuLay and 0.69 um from the n-well band, clear of nmosi.b and nmosi.c (Guard Rings: Datasheet, section 2), so only the spacings to the p+ tap count. Around an ``n`` ring the level above keeps the distances to unrelated Activ and n-wells given in the same section.

5 Cells
=======

Two outputs are built, each at the least clearance of its kind. Their sizes are given in the following table. The window is the ring's clear interior {left bottom right top}, the contents' box lies the clearance inside it, and the share is the contents' area over the cell's area.

========================  ====================  ==============  ======================  =============  ==========  =====
cell                      contents, kind        size (um)       window (um)             contents (um)  area (um2)  share
========================  ====================  ==============  ======================  =============  ==========  =====
``vcdl_5_ring_p``         ``vcdl_5``, p         68.055 x 14.26  0.78 0.78 67.275 13.48  62.895 x 9.10  970.46      0.59
``cap_array_5x6_ring_n``  ``cap_array_5x6``, n  54.60 x 44.64   1.74 1.74 52.86 42.90   49.92 x 39.96  2437.3      0.82
========================  ====================  ==============  ======================  =============  ==========  =====

The clearances are 1.80 um and 0.60 um, and the contents' lower-left corners lie at (2.58, 2.58) and (2.34, 2.34). The ring of ``vcdl_5_ring_p`` adds 398.1 um2 to the row, and that of ``cap_array_5x6_ring_n`` adds 442.5 um2 to the array. The nBuLay of ``cap_array_5x6_ring_n`` is 54.20 x 44.24 um.

The ports of ``vcdl_5_ring_p`` are IN, OUT, VT, VFIX, VDD and VSS, and those of ``cap_array_5x6_ring_n`` are S, H, BOT, VSS and VDD.

6 Verification
==============

Both cells are clean in Magic's DRC when the tiler writes them, and in ``signoff run signoff/tiles.toml --only drc,lvs,pex``, whose items for them are given in the following table.

==========================  ============  ===========================================  ==============================
cell                        drc           lvs                                          pex
==========================  ============  ===========================================  ==============================
``vcdl_5_ring_p``           no violation  40 devices and 6 ports match, VDD joined     92.82 fF, 626 resistors
``cap_array_5x6_ring_n``    no violation  30 devices and 5 ports match                 76.31 fF, 47 resistors
==========================  ============  ===========================================  ==============================

In the kit's KLayout LVS deck (``make checks``) each cell matches as one instance of its contents. The deck compares 6 nets of ``vcdl_5_ring_p`` and 3 of ``cap_array_5x6_ring_n``, because it leaves out nets that reach no device, here the ring's VDD and the array's VSS.

The guard-ring and shield check (Own Layout Checks, section 3) finds the rings below, and the 30 shields of the array inside its ring, as ``checks/guard_rings.list`` expects. Each box is 0.24 um or 1.44 um inside the cell's edge, as the ring painter draws the taps.

==========================  ====================  =====  ===========================
cell                        kind                  net    box (um)
==========================  ====================  =====  ===========================
``vcdl_5_ring_p``           ntap_ring             VDD    0.24 0.24 67.815 14.02
``cap_array_5x6_ring_n``    ntap_ring             VDD    0.24 0.24 54.36 44.40
``cap_array_5x6_ring_n``    ptap_ring_isolated    VSS    1.44 1.44 53.16 43.20
==========================  ====================  =====  ===========================

In the own tests a copy of each built output is cut open on its left side, where every tap loses one pitch of its diffusion, cuts and Metal1. The check must miss every ring of the cut copy and pass the uncut one (``tests/test_guard_rings.py``). Further tests run the tiler around ``rectifier_stage`` in both kinds and check the port order, the shared VSS index and every refusal of section 2 (``tests/test_tilers.py``).

The join through the isolated p-well was checked once on a flattened copy of ``cap_array_5x6_ring_n`` whose ring label was renamed, where Magic's extraction reports the two VSS ports as shorted. The KLayout deck drops the array's VSS, which reaches no device, so the same probe was run on ``detector_4`` in an ``n`` ring at the same clearance. There the deck's flat extraction gives one net for the ring's renamed label and the ladder's VSS, and that net is the bulk of every NMOS of the ladder. Neither probe is repeated by a project script.

Magic's RC extraction gives the coupling of the array's plates through the gaps of the shield to the substrate outside the ring (node ``untied_substrate``, which sign-off ties to ground through 1e15 ohm) rather than to the isolated p-well. In ``cap_array_5x6_ring_n`` this is 8.68 fF from BOT, 1.63 fF from H and 1.43 fF from S, which in the bare array go to VSS.
