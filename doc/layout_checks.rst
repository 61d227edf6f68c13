.. ===========================================================================
.. layout_checks.rst  Own layout checks: KLayout LVS, rings, latch-up
.. ===========================================================================

=======================================
Own Layout Checks
=======================================

1 Scope
=======

Three checks are not made by ``signoff``: the kit's KLayout LVS deck on every layout, a check that finds every guard ring and shield, and a check of the distance from every part of N+ Activ to a substrate tie. All three run from ``make checks``, which ``make test`` calls, on the GDS that Magic writes from each built ``.mag`` into ``build/gds/``. Every leaf, both wide rings, the abutment row and every tile are checked. A failure that a row of ``signoff/pending`` covers (key ``checks:CHECK:CELL``) is printed as open. A pass under such a row fails the build until the row is removed, and any other failure fails it at once.

2 KLayout LVS
=============

``checks/klayout_lvs.py`` runs the kit's ``run_lvs.py`` in deep mode with the cell's netlist. The project's netlists call the kit devices as subcircuits (``XD ... sg13_lv_nmos``), which ngspice needs, but the deck's reader takes only elements. The runner therefore writes a CDL view next to the run, in which each call of a kit MOS becomes an M element and each ``cap_cmim`` a C element. Calls of the project's own cells stay subcircuit calls, and ``.include`` lines are read in place.

The kit's extractor never reports a MOS whose four terminals share one net, so the view leaves such devices out as well and the runner prints their count. Sign-off's LVS drops shorted dummies in the same way. The result is read from the deck's database, and the comparison outcome in its log must agree with it. A run that does not start, a missing or unreadable database, or a disagreement is an error, never a pass.

The results are given in the following table (``make checks``).

=====================  ==========  ===================  ===========  =================
cell                   result      devices, instances   nets         shorted, left out
=====================  ==========  ===================  ===========  =================
``dstage_pair``        match       10                   12           0
``dstage_dummy``       match       2                    2            3
``vcdl_branch``        match       5                    7            0
``pd_flop``            match       26                   18           0
``cap_unit``           match       1                    2            0
``rectifier_stage``    match       2                    4            0
``abutment_row``       match       4                    10           3 (in the dummy)
``guard_ring_p``       open        0                    none         0
``guard_ring_n``       open        0                    none         0
=====================  ==========  ===================  ===========  =================

The rings and their wide sizes stand open. The deck purges a circuit that holds no device before the comparison, so a ring never reaches it.

Note that the deck compares only nets that reach a device. A port whose net holds no device in the schematic is not compared (the shield of ``cap_unit``, and VB1, VB2 and VDD of ``dstage_dummy``). Whether sign-off's LVS compares them was not probed. The shield is covered by the guard-ring and shield check.

3 Guard Rings and Shields
=========================

``checks/guard_rings.py`` flattens the layout and extracts taps, contacts, the metal stack and the labels with KLayout's netlist extractor. An n-tap is n+ Activ in NWell and a p-tap is p+ Activ outside NWell, in both cases away from GatPoly. A guard ring is a merged tap polygon that encloses a hole. It is tied when its net carries a label, and the label counts only for the piece of metal under its origin. A p-tap ring is isolated when it lies in a hole of an NWell ring, the hole lies wholly on one nBuLay polygon and the NWell overlaps that nBuLay. A shield is the metal nearest below a MIM, from Metal4 down to Metal1, that covers the MIM's whole footprint and carries a ground label (VSS, GND, ground or sub!).

Each ring and shield is printed with its net, its tie and its box in um. The expected items per cell are listed in ``checks/guard_rings.list`` by kind, net and count. The check fails when an expected item is missing, open, tied to another net or found a different number of times. A cell that is not listed is reported and expects nothing.

The items found on the leaves are given in the following table (``make checks``).

=====================  ====================  =====  =======================================
cell                   kind                  net    box (um)
=====================  ====================  =====  =======================================
``guard_ring_p``       ntap_ring             VDD    0.24 0.24 9.76 7.76
``guard_ring_n``       ntap_ring             VDD    0.24 0.24 13.76 11.76
``guard_ring_n``       ptap_ring_isolated    VSS    1.44 1.44 12.56 10.56
``cap_unit``           shield, Metal1        VSS    0.00 0.00 7.80 7.80
``rectifier_stage``    unshielded MIM        none   3.79 0.90 7.89 5.00
=====================  ====================  =====  =======================================

The wide rings give the same items on their larger boxes. The rectifier stage's coupling capacitor has no shield by design, and the stage is not listed. The boxes agree with the offsets that the ring painter draws, which a test holds. The rings of the wrapped tiles are listed as well (Guard-Ring Wrapper Tiles: Datasheet, section 6), and so are the shields of the capacitor arrays, one for each MiM.

The check has the following known blind spots:

- A solid tap with a pinhole would count as a ring.
- A label whose origin lies off its metal is ignored, which can only turn a pass into a fail.
- Labels on TopMetal2 and shields stitched from two metals are not read.
- Isolation is judged from the drawn layers alone. The width of the NWell over the nBuLay and the tie of the NWell ring are left to DRC and to the expected VDD ring.

4 Latch-Up Distance
===================

The kit's rule LU.b allows at most 20 um from any part of N+ Activ in PWell to a pSD-PWell tie. The kit's deck flags only an N+ Activ polygon that no sized tie touches at all, so a long diffusion with a tie at one end passes it even where most of the diffusion lies farther away. ``checks/latchup.py`` measures every part instead. The layers are derived as in the kit's deck. N+ Activ is Activ outside pSD and the nSD block, PWell lies outside NWell and the PWell block, and a tie is Activ in pSD and PWell. The limit is read from the kit's rule table.

The check cuts N+ Activ into rectangles and samples each on a 10 nm grid with its edges, and it reports the greatest Euclidean distance from a sample to the nearest tie rectangle with its place. The true figure can exceed the sampled one by at most 0.0071 um, so a figure within that margin below the limit is undecided and fails. A layout that cannot be read, a slanted shape, a missing rule table, or N+ Activ in PWell without any tie is an error, never a pass. The 1 nm gap that the kit's deck cuts from PWell along the edge of DigiSub is left out.

The greatest distances found are given in the following table (``make checks``). The capacitor arrays, the unit capacitor and the rings hold no N+ Activ in PWell.

==========================================  =============  ===============
cell                                        distance (um)  place (um)
==========================================  =============  ===============
``ved_branch``, ``vcal_branch``             16.660         31.760 0.370
``vcdl_branch``                             4.890          22.340 0.370
``vcdl_pair_5``, ``vcdl_pair_10``           4.330          under a diode
``vcdl_5``, ``vcdl_10``, ``vcdl_5_ring_p``  3.440          under a diode
delay stages, ``abutment_row``              2.500          0.105 2.800
``rectifier_stage``, detectors              2.500          0.400 2.800
``socl_timer``, ``socl_logic``              1.630          in a kit cell
``pd_flop``                                 0.850          0.350 1.150
==========================================  =============  ===============

The tuning branches have a tie at each end of their 33 um mirror diode, and by hand the middle of the diode lies (48.42 - 15.09) / 2 = 16.665 um from both tie edges. The sampled figure is 0.005 um below that, within the margin, and a test holds it.
