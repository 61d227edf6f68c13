.. ===========================================================================
.. cap_unit.rst  Datasheet of the unit capacitor leaf
.. ===========================================================================

=====================================
Unit Capacitor: Datasheet
=====================================

1 Circuit
=========

``cap_unit`` is one ``cap_cmim`` of 6 x 6 um between TOP, on TopMetal1 through the MiM contact, and BOT, on the Metal5 bottom plate. A Metal1 plate under the whole cell is tied to VSS and to the substrate through a p-tap along its bottom edge. The shield gives the bottom plate a defined parasitic to ground and keeps substrate noise off it. The top plate faces only its own bottom plate and the shield's fringe.

2 Cell and Ports
================

The cell is 7.8 um square. Units abut on that pitch: the shields merge into one plate, and the bottom plates keep 0.6 um apart, so a tiler can bridge units of one capacitor on Metal5 or keep two capacitors apart.

=====  ===========  ==================  =================================
port   layer        place               function
=====  ===========  ==================  =================================
TOP    TopMetal1    over the MiM        top plate
BOT    Metal5       bottom plate        bottom plate
VSS    Metal1       whole cell          shield and substrate tie
=====  ===========  ==================  =================================

3 Performance
=============

The capacitor bench drives three extracted units, each on a different plate or pair of plates, at 1 MHz, and separates the three capacitances. The hand value is the kit's density of 1.5 fF/um2 and 0.04 fF/um of edge on the drawn 6 x 6 um, 54.96 fF. The figures come from ``signoff run signoff/leaves.toml``; the corners carry the kit's passive corners (wcs at ss and bcs at ff).

=========================================  =======  =======  =======  =====
figure                                     tt       ss       ff       unit
=========================================  =======  =======  =======  =====
top to bottom plate                        55.36    60.76    49.96    fF
extracted over hand value                  1.007    1.106    0.909
top plate to shield                        0.81     0.81     0.81     fF
bottom plate to shield                     1.32     1.32     1.32     fF
top plate to shield over the unit          0.0146   0.0133   0.0162
bottom plate to shield over the unit       0.0239   0.0218   0.0265
=========================================  =======  =======  =======  =====

The extracted top-to-bottom value exceeds the MiM model by 0.40 fF of plate fringe, which Magic extracts beside the device in the netlist of the same sign-off run. The kit's passive corners move the MiM by 10 % either way, which the ss and ff columns show. The wiring parasitics do not follow the passive corners in this extraction.
