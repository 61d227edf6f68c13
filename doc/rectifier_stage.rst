.. ===========================================================================
.. rectifier_stage.rst  Datasheet of the rectifier-stage leaf
.. ===========================================================================

=======================================
Rectifier Stage: Datasheet
=======================================

1 Circuit
=========

The envelope detector is a ladder of zero-bias rectifier stages. Each stage is one diode-connected ``sg13_lv_nmos`` from IN (anode, gate and drain) to OUT (cathode, source), with its body on VSS, and one ``cap_cmim`` from OUT to CB. In the ladder the OUT node of one stage is the IN node of the next, and the CB terminals alternate between RF_IN and VSS. Every diode then sees the RF swing of one neighbour, at its anode or at its cathode, and rectifies it into a small rise of its cathode. At baseband RF_IN and VSS are both ground, so the ladder is a chain of series conductances g0 and node capacitances C.

The devices are given in the following table.

==========  =============  ==========  ================================
device      type           size        function
==========  =============  ==========  ================================
D           sg13_lv_nmos   W/L 2/1 um  zero-bias diode, body on VSS
C           cap_cmim       4.1 x 4.1   coupling capacitor, top on OUT
==========  =============  ==========  ================================

2 Device Choice
===============

A section's time constant C / g0 does not depend on the diode's width, so the device is chosen for the largest zero-bias conductance per femtofarad of its own capacitance, counted at both terminals because every ladder node carries one anode and one cathode. The table below gives that figure for three candidates of 2 um width (``make rectifier-choice``, schematic netlists). In this kit an off ``sg13_lv_nmos`` leaks more at a long channel than at a short one, so the figure peaks near 1 um.

=============================================  =======  =======  =======  =======
candidate, g0 / C in nS/fF                     L (um)   tt       ss       ff
=============================================  =======  =======  =======  =======
NMOS, body on VSS                              0.7      1.49     0.277    6.59
NMOS, body on VSS                              1.0      1.42     0.294    5.86
NMOS, body tied to gate, isolated 4 um well    1.0      1.13     0.235    4.69
NMOS, body tied to gate, isolated 4 um well    2.0      1.11     0.275    4.02
PMOS, body tied to gate                        0.13     0.249    0.0151   2.39
=============================================  =======  =======  =======  =======

The plain NMOS at 1 um is the best at ss, where the settling bound binds, and it needs no isolated well. The body-tied NMOS comes close only at 2 um and would need an nBuLay well for every stage.

The coupling capacitor sets how much of the RF swing reaches a node. A ratio x of coupling capacitance to the node's other capacitance passes x / (1 + x) of the swing, and the time constant grows with 1 + x. For a fixed settling time the stage count falls as the square root of the time constant, so the ladder's conversion goes as x^2 / (1 + x)^2.5, which peaks at x = 4. With whole stages at ss, x of about 3 gives the most conversion, and the capacitor is drawn for that ratio after extraction.

3 Cell and Ports
================

IN enters on the left edge and OUT leaves on the right edge on the same Metal2 track, so stages abut into a ladder. OUT rises through a via stack to TopMetal1 and the MiM contact. The bottom plate on Metal5 carries CB. The cell is 8.70 um wide and its area is 49.3 um2.

=====  =======  ===================  ======================================
port   layer    place                function
=====  =======  ===================  ======================================
IN     Metal2   left edge, y 4.0     anode, previous ladder node
OUT    Metal2   right edge, y 4.0    cathode and top plate, this node
CB     Metal5   bottom plate         RF_IN or VSS, as the tiler connects it
VSS    Metal1   bottom rail          body and substrate tie
=====  =======  ===================  ======================================

4 Performance
=============

The rectifier bench measures one extracted stage. The conductance and the diode's square-law coefficient come from operating points at plus and minus 2 mV. The section capacitance is the node's capacitance plus the anode's, from a 1 kHz analysis. The coupling is the 433 MHz swing of a ladder node over RF_IN, with the next stage's anode on the node. The conversion is the rectified short-circuit current over g0 at 10 kHz, averaged over the stage driven from the anode side and from the cathode side with the coupled swing. The figures come from ``signoff run signoff/leaves.toml`` at 27 C on the leaves extracted by Magic.

============================================  =======  =======  =======  =====
figure                                        tt       ss       ff       unit
============================================  =======  =======  =======  =====
zero-bias conductance g0                      9.97     2.08     41.0     nS
section capacitance C                         35.7     38.3     33.1     fF
section time constant C / g0                  3.58     18.4     0.81     us
ladder of 4 stages, 0.4 N^2 sections          22.9     118      5.2      us
ladder of 20 stages                           573      2940     129      us
largest stage count within 0.2 ms             11       5        20
coupling of RF_IN to a node                   0.744    0.760    0.726
diode ideality, swing at the anode            1.49     1.49     1.48
diode ideality, swing at the cathode          1.07     1.06     1.08
conversion at 2 mV on RF_IN                   17.1     18.0     16.3     uV
conversion at 5 mV on RF_IN                   107      113      102      uV
conversion at 10 mV on RF_IN                  430      452      409      uV
square law A^2 / (4 n V_T) at 2 mV            17.1     18.0     16.3     uV
conversion over the square law                1.000    1.000    1.000
============================================  =======  =======  =======  =====

At ss the largest ladder that settles within 0.2 ms has 5 stages, with a time constant of 184 us. Six stages take 265 us. The two sides of the diode rectify differently because a swing at the source also moves the body bias, so a swing at the cathode rectifies with an ideality near 1 and a swing at the anode with about 1.5. Averaged over a ladder the stage behaves as a diode of ideality 1.25, close to the n of 1.2 that the square law of the plan assumes.

5 Simulation
============

Every conversion figure is the rectified short-circuit current, taken as the charge through the cathode source between cycles 20 and 40 of a transient at 64 points a cycle and divided by the window. At 433 MHz, 2 mV on RF_IN and tt the node capacitance carries 0.12 uA of displacement current against about 0.2 pA of rectified current, and a small error in the displacement charge at the window ends swamps the result. Each case is therefore run at plus and minus the swing and the two currents are averaged, because the displacement charge changes sign with the swing and the rectified charge does not. A single run is not enough. At ss the cathode side reads -0.025 pA at the positive swing and 0.113 pA at the negative one, and their mean is 0.044 pA.

The bench runs at reltol = 1e-6 and abstol = 1e-18. At reltol = 1e-4 the 433 MHz conversion comes out 64 % low at tt. At reltol = 1e-7, or at 32 points a cycle, it moves by less than 0.1 % at every corner.

The 433 MHz figures are given in the following table. They come from ``signoff run signoff/leaves.toml`` on the extracted leaves, like those of section 4.

==============================================  =======  =======  =======  =====
figure at 433 MHz                               tt       ss       ff       unit
==============================================  =======  =======  =======  =====
short-circuit current at 2 mV on RF_IN          0.171    0.0375   0.668    pA
short-circuit current at 5 mV on RF_IN          1.07     0.235    4.18     pA
short-circuit current at 10 mV on RF_IN         4.29     0.942    16.8     pA
conversion at 2 mV on RF_IN                     17.1     18.0     16.3     uV
conversion at 10 mV on RF_IN                    430      452      409      uV
conversion at 2 mV over the 10 kHz conversion   1.000    0.999    1.000
==============================================  =======  =======  =======  =====

The 433 MHz conversion equals the 10 kHz conversion within 0.1 % at every swing and corner, and the design row ``rf_conversion`` holds their ratio at 2 mV between 0.9 and 1.1. Note that the extraction holds no wire resistance and that the kit's PSP model of the diode is quasi-static. The ratio therefore checks the transient method, and it does not bound a loss of conversion at 433 MHz in silicon.

A built-in ngspice junction diode with 5 fF of depletion capacitance, driven alone with 1.5 mV, is checked in the same way against its square law, which gives 0.0374 pA at any frequency (``make junction-average``). The mean of both swings reads 0.0374 pA at 10 kHz and at 433 MHz, at 32 and at 64 points a cycle, while the positive swing alone reads 0.0270 pA at 433 MHz.
