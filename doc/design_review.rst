.. ===========================================================================
.. design_review.rst  Findings of the plan reviews and their tests
.. ===========================================================================

=========================
Design Review of the Plan
=========================

1 Findings of the First Review
==============================

The plan was reviewed before any design work. Each finding below is given with its failing case, its severity, the fix that the plan now carries and the test or run that covers it. A test marked *not built* does not exist yet, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tuning through the starving gate sped the line as the voltage rose, so a widened VCDL2 starving NMOS lowered the balance V_CAL and neither fault of the widened NMOS could fail.
     - high
     - A PMOS tuning branch mirrored into every starving NMOS, so a rising tuning voltage slows its line. The offset VCDL sits in path 1 and each line has few slow edges.
     - Rows ``tuning_sense`` and ``tuning_sense_vcdl2`` of the stage bench in ``signoff/leaves.toml``, at tt, ss and ff after extraction. The two fault entries and the sizing test of the calibration-range inequality are not built.
   * - R2
     - A PMOS-only integrator switch passes almost nothing near VSS, so V_CAL ratchets up and RST_N leaves it above 100 mV.
     - high
     - NMOS or transmission-gate switches with gates at VDD, C_s parked at V_CAL, reset through an NMOS, and K below 1.
     - Integrator bench with single shares, a 16 ms hold and a reset from VDD: not built.
   * - R3
     - With sigma at 2.5 % of the line delay and 1 mV of ripple the step is 3.44 mV, and unequal steps raise it to 3.8 mV.
     - high
     - The lock point follows from the step ratio, and the targets are equal fine steps, sigma at most 0.6 mV and ripple at most 0.5 mV.
     - Loop bench and the sizing test of the step sum: not built.
   * - R4
     - One coarse step of overshoot at the first CO low needs 25 to 80 fine periods to remove.
     - high
     - The step is halved at each CO reversal, RST_N restores the coarse step, and settling counts fine reversals.
     - Loop bench at ss and ff at both supply limits: not built.
   * - R5
     - ``trnoise`` interpolates, so an edge sees 0.71 to 1.0 sigma, and it never repeats. A source on VCAL holds the loop.
     - medium to high
     - One seeded ``trrandom`` source on VED that changes once a clock, and a ``trnoise`` cross-check outside CI.
     - Per-edge rms and lag-1 correlation checks and the ``trnoise`` run: not built.
   * - R6
     - Zero-bias rectifier sections settle in 9 to 260 us each, and a 20-section ladder in 3.6 to 165 ms against 0.2 ms.
     - high
     - The rectifier device is chosen for conductance per femtofarad, and the core takes the largest stage count that settles at ss.
     - The rectifier bench on the extracted ``rectifier_stage`` at tt, ss and ff: rows ``detector_settling`` (a 4-stage ladder within 200 us), ``rectifier_coupling`` and ``square_law_check`` of ``signoff/leaves.toml``. A plain ``sg13_lv_nmos`` of 1 um length gives the most conductance per femtofarad at ss (``make rectifier-choice``). The section time constant is 18.4 us at ss, so the largest ladder within 0.2 ms has 5 stages (184 us) and 20 stages take 2.9 ms (``signoff run signoff/leaves.toml``). The detector bench on the extracted ``detector_4`` and ``detector_20``, each loaded by the VCDL1 branch of an extracted pair, gives a time constant of 37.0, 171.5 and 9.09 us at tt, ss and ff for four stages and 579 to 2867 us for twenty (``signoff run signoff/tiles.toml``, with the resized pair). Rows ``detector_settling`` and ``detector_settling_supply`` hold four stages under 200 us at every corner and at 0.35 V and 0.5 V, where ss and 0.5 V gives 191.6 us. The 4-stage RF transient at tt settles to within 0.5 % of the bench's conversion (``make detector-transient``, outside CI).
   * - R7
     - At 0.56 CPU-seconds a clock for one 20-stage line, twelve loop runs need 2.8 CPU-hours.
     - high
     - Few slow stages, a minimal digital part, no timestep cap, and a budget of 1 CPU-second a clock and 450 clocks a run.
     - ``cpu_s_per_clock`` of the stage and tile benches, printed at every corner and supply. At the settings of D1 the extracted VCDL pair alone costs 4.39 to 4.54 CPU-seconds a clock at tt, run alone (``make tile-solver``), more than the 1.5 s that section 4.4 of the plan now gives the whole core. The step cap that ss and 0.35 V needs runs against this fix's rule of no timestep cap. The loop bench and a timed CI run on 2 cores are not built.
   * - R8
     - A sample with no balance point voids the mc run instead of counting a miss.
     - medium
     - The mc bench prints ``vcal_in_range = 0`` when it finds no balance.
     - The widened-NMOS fault on the mc bench: not built.

2 Cases of the Second Review
============================

The second review read the plan and the specification. Each case was worked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - While C_s is parked its share switch is on, so the off precharge switches and the reset NMOS leak straight into C_H. A third of a 0.5 mV fine step in 16 ms on 12 pF allows 0.125 pA. An off ``sg13_lv_nmos`` of 0.15 um width with its gate at its source and 50 mV across it leaks 1.2 pA at 0.13 um length and 32 pA at 2 um (tt, 27 C), and 174 pA and 2.9 nA at ff and 85 C. The case holds. Note that a long channel leaks more than a short one in this kit, so the suggested long-channel switches would make it worse.
     - high
     - Every path from V_CAL to a rail, reset included, passes two series switches whose middle node is held near V_CAL between shares, so the inner switch sees almost no voltage. Switch lengths are chosen from the leakage probe, and each switch gets a leakage budget before the loop is drawn. The rule stands in the ``unbuilt:block/socl`` row of ``signoff/pending``.
     - ``benches/switch_leakage.sp`` at tt and ff, 27 C and 85 C (``make switch-leakage``, outside CI). The integrator hold bench is not built.

3 Findings of the Plan's Second Review
======================================

The plan's second review read its budgets by hand calculation once the extracted leaves had been measured, and simulated nothing. Each finding below is given as in section 1, with what this project has run against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - A rule that CO first falls within 6 periods sized the coarse step at 2.45 mV, so V_CAL(11) was 26.9 mV while a widened VCDL2 starving NMOS moved the balance at tt only to 17.1 mV. Every sample stayed in range and the faulted loop still locked.
     - high
     - The rule is withdrawn. The coarse step is sized from the window of the calibration-range inequality (V_CAL(11) just above the highest balance point plus 2.5 sigma_b), and lock may take up to 11 periods.
     - The calibration range is now bounded in delay (R14). The tile bench gives the balance points at all nine corner and supply points (rows ``balance_floor`` and ``balance_floor_supply``, 70.4 to 215.0 mV) and sigma_ln at tt (row ``balance_spread``, 0.0431 against 0.05). The sizing test of the inequality and both widened-NMOS fault entries of the core are not built.
   * - R10
     - At tt a lock took 160 clocks, halving the coarse step to the fine step 128 and a bisection of the step 160 more, about 480 clocks in all and 700 with an 11-period lock, against 300.
     - high
     - A loop run stops at the first fall of CO or after period 12, settles for at most two periods after the fine step, and takes the step from two held V_ED points of 64 clocks and a probit fit. The fit is checked once against a full bisection outside CI.
     - The loop bench with its clock count a run, and the bisection cross-check: not built.
   * - R11
     - The CI table left out the fault runs and assumed a cost per clock that the extracted lines alone already reach, so the whole CI came to about 430 CPU-minutes.
     - high
     - A budget of 1.5 CPU-seconds a clock for the core and 550 clocks a run, the fault runs in the table, an mc bench that judges each sample at the two window edges only, and the cost of the lines and of the logic measured before the core is assembled.
     - The row ``pair_cost`` of ``signoff/tiles.toml`` at 2 s a clock, half of the core's 4 s, on the cost predicted from the tile bench's solver counts (R21), unmet at 2.06 to 2.22 s at tt, ss and ff (the three runs of ``make cost-fit``) and listed in ``signoff/pending``, and the solver study ``make tile-solver`` outside CI. The extracted pair alone costs 4.39 to 4.54 CPU-seconds a clock at tt at the settings of D1, run alone, so the budget of the core does not hold with the present lines. The extracted loop logic alone costs 10.1 to 13.1 CPU-seconds a clock on its logic bench at the settings of D9 (``signoff run signoff/tiles.toml``), about eight times the budget of the whole core, which is a finding against this fix. A timed CI run on 2 cores is not built.
   * - R12
     - The hold-leakage rule covered one counting period at ff. The step measurement holds V_CAL for several periods, the tuned gate of the VCDL2 branch gives 0.66 pA at tt and 2.2 pA at ff into C_H, and at ss and 0.35 V a counting period lasts about 162 ms.
     - high
     - The drift budget covers the longest hold in clocks at ff and 85 C and at ss and 0.35 V, the tuned gate area and K are sized from it, and C_s is precharged by a short pulse.
     - Rows ``vcal_hold`` and ``vcal_hold_supply`` of the tile bench hold the current into V_CAL of the resized VCDL2 branch, whose only gate on V_CAL is a 0.15/0.5 um switch, on 9 pF over 40 clocks against a third of the fine step (at most 80.6 fA and 0.064 of the budget, at every corner and supply, 27 C). The integrator hold bench, at 85 C and with the switches' leakage, is not built.
   * - R13
     - The current was allocated at tt, but the branch currents are 3.4 times larger at ff, where parts on their tt targets draw about 69 nA before the logic's leakage.
     - medium
     - The allocation is made at ff, 27 C and 0.4 V, and the current bench runs ff first.
     - The logic bench's current at 27 C and 0.4 V is 3.17 nA at tt and 27.5 nA at ff, against the 15 nA that the allocation gives the logic at ff, and its stopped-clock leakage at 0.4 V and 85 C is 40.1 nA at tt and 260 nA at ff (``signoff run signoff/tiles.toml``, and a one-off run of the same deck at 85 C). The logic is over its allocation, a finding. The current row at ff is not built.

4 Findings of the Plan's Third Review
=====================================

The plan's third review read the calibration range and the CI budget by hand calculation and one DC probe of the VCDL2 branch, after the VCDL tiles had been signed off. Each finding below is given as in section 1, with what this project has run against it. The figures come from ``signoff run signoff/tiles.toml`` on the resized pair unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - A window bounded in volts had to clear the balance at ff and 0.5 V (31.3 mV), so at tt it lay about 18 mV above the balance, while a widened VCDL2 starving NMOS moved the balance by about 11 mV. Neither widened-NMOS fault could fail.
     - high
     - The range is bounded in delay by the authority A of V_CAL over VCDL2, with d >= 2.5 sigma_ln, A - d >= 2.5 sigma_ln and A - d < s at every corner. The pair's VCDL2 branch now has a stack with its gates at VSS, one device of which a switch on V_CAL bypasses.
     - Rows ``calrange_offset``, ``calrange_window`` and ``calrange_fault`` and their ``_supply`` forms at the nine corner and supply points, ``calrange_lower_edge`` and ``calrange_top_edge`` over 40 samples, and ``balance_spread`` (sigma_ln 0.0431 against 0.05). All hold except A - d at ss and 0.35 V, 0.082 against 0.125, which is listed in ``signoff/pending`` (finding D6). The fault ``vcdl2_nmos_widened_tile`` widens one VCDL2 starving NMOS to 16 um and fails ``calrange_window``. The statement's two widened-NMOS faults need the core and are not built.
   * - R15
     - The extracted pair alone cost 4.4 CPU-seconds a clock at tt against the core's 1.5 s, and the schematic pair 2.1 s.
     - high
     - The plan rests on the measured cost and asks for an assembled stand-in of the core before the loop bench.
     - Row ``pair_cost`` (predicted seconds a clock of the resized pair, unmet and listed in ``signoff/pending``). The stand-in cost run is not built.
   * - R16
     - The authority model A = -h ln(1 - t) was half the measured gain's value, so at t = 0.3 the faulted loop still balanced near 55 mV.
     - high
     - A = -q ln(1 - t) with q fitted to the measured gain, and A taken from the tile bench at V_top.
     - The tile bench prints A at the nine points. Row ``authority_cross_check`` holds A over q ln(I(0) / I(V_top)) of the VCDL2 branch at tt within 0.75 to 1.25 (1.227, with q = 0.889 and t = 0.25). q moves from 0.67 to 1.00 over the nine points (finding D6). The sizing test is not built.
   * - R17
     - A 4-period lock needed a first step of about 27 mV, and one C_s removed the overshoot about 1.8 mV a period, so the fine step came in period 48.
     - high
     - The 4-period rule is withdrawn. Lock may take up to 11 periods, and the coarse step and t are sized together at each corner.
     - The loop bench from RST_N to the fine step and the sizing test: not built. The bench takes V_top as 0.575 VDD until the integrator sets the coarse step.
   * - R18
     - V_top was first passed at clock 352, after a 150-clock loop run, so a faulted run timed out or read as caught when it locked late.
     - high
     - Lock-fault runs go to the end of period 12, and lock_periods comes only from a simulated CO edge or a run that reached period 12.
     - The lock-fault entries of ``signoff/wurx.toml``: not built.
   * - R19
     - The short-form clock table summed to 4854 clocks, 5559 with the lock-fault runs, against a core estimated at 15 to 25 CPU-seconds a clock.
     - high
     - The table is rewritten (about 6900 clocks), the core's cost is measured on a stand-in first, and until it fits the CI time stands in ``signoff/pending``.
     - The ``unbuilt:study/ci_time`` row of ``signoff/pending`` and the CI time in every closing note. The stand-in cost run is not built.
   * - R20
     - A probit step from two 64-clock counts had a spread of 0.20 to 0.27 mV, no value at 2.4 to 3.5 % of points, and could not see where the loop parks.
     - medium
     - The step is read after the loop run, from the noiseless mean path difference at two held V_ED levels and the known sigma of the seeded source.
     - The loop bench: not built.

5 Findings During Design
========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With ngspice's default tolerances the solver steps across the slow edges, because each node holds only a few femtocoulombs of charge. In the stage bench at tt the line delay then came out 4 % and 13 % long for output steps of 20 and 2 us, and the gain at 2.32 and -1.50 %/mV. The per-clock cost in the plan was measured at such tolerances. On the extracted VCDL pair at ss and 0.35 V every setting without a step cap, ``reltol=1e-5`` included, put the delay up to 3 % and the gain up to 99 % off a converged run, while the earlier ``reltol=1e-4 trtol=1`` held within 0.1 % and 1.5 % at tt.
     - high
     - The stage and tile benches set ``reltol=1e-4``, ``trtol=1``, the KLU solver and a 1 us step cap, the cheapest setting of the solver study within 0.5 % of a converged delay (``reltol=1e-5``, 0.1 us step) and 3 % of its gain at tt and at ss and 0.35 V. On the extracted pair it gives at most 0.13 % and 1.9 % there, for 4.39 to 4.54 CPU-seconds a clock at tt and 3.71 to 4.05 s at ss and 0.35 V, against 4.56 to 4.84 s at tt for the earlier ``reltol=1e-4 trtol=1`` (``make tile-solver``). The phase-detector and rectifier benches keep the tighter tolerances of their own studies.
     - The solver study ``make tile-solver``, with its table in the datasheet of the VCDL tiles, section 8, and the ``cpu_s_per_clock`` figure of the stage and tile benches. Both studies, ``make tile-solver`` and the earlier ``make stage-tolerance`` on the schematic netlists, run outside CI.
   * - D2
     - The first drawn pair ran the signal tracks beside the bias rails VB1 and VB2, with up to 1.1 fF from a line node to a rail. Every edge kicked both rails, and at ss and 0.35 V the extracted gain fell to 1.0 and 1.2 %/mV for the two lines against 2.06 %/mV on the schematic (``signoff sim signoff/leaves.toml stage --corner ss --at vdd=0.35``, with and without ``--schematic``, on that layout).
     - high
     - The bias rails lie at the bottom of the cell between VSS shields, over a VSS Metal1 plate, and no signal crosses them. Each switching net now couples less than 0.005 fF into either rail, and the extracted gain at ss and 0.35 V is 1.82 and 1.81 %/mV for the two lines (``signoff run signoff/leaves.toml``).
     - Rows ``tuning_sense_supply`` and ``tuning_sense_supply_vcdl2`` (at least 0.5 %/mV at 0.35 V and 0.5 V) and ``pair_offset`` (within 0.5 %) of ``signoff/leaves.toml``, after extraction at tt, ss and ff.
   * - D3
     - The rectified current of a zero-bias stage at 433 MHz is a fraction of a picoampere under about 0.1 uA of displacement current. The first rectifier bench averaged it over whole RF cycles at ``reltol=1e-4``, and even extrapolated to zero step it read 1.8, 4.9 and 1.2 times the quasi-static value at tt, ss and ff for 2 mV on RF_IN. A built-in junction diode driven alone read 0.083 pA against 0.0374 pA. Both errors came from the method. At that tolerance the average moves with the step, and ``meas`` snaps or interpolates the window ends, where the displacement charge is thousands of times the rectified charge.
     - medium
     - Every 433 MHz average runs at ``reltol=1e-6`` and ``abstol=1e-18``, and each case runs at plus and minus the swing, whose mean cancels the displacement charge at the window ends. The rectifier stage then gives its quasi-static figures within 0.1 % at tt, ss and ff, and the junction diode 0.0374 pA (``signoff run signoff/leaves.toml``, ``make junction-average``). The detector bench measures the short-circuit current of the ladder in the same way.
     - Row ``rf_conversion`` of ``signoff/leaves.toml`` (433 MHz over 10 kHz conversion from 0.9 to 1.1) and row ``detector_rf_step`` of ``signoff/tiles.toml`` (the ladder's current at 64 over 32 points a cycle within 1 %), at tt, ss and ff. The detector's conversion is compared once with a direct 433 MHz transient of the extracted ``detector_4`` (``make detector-transient``, outside CI).
   * - D4
     - In the extracted VCDL pair the interleaved lines couple. At tt the gain of VCDL2 from V_CAL alone reads 1.75 %/mV against 1.62 %/mV for VCDL1 from V_ED alone, while the schematic gives 1.69 and 1.70 %/mV (``signoff sim signoff/tiles.toml tile --schematic --corner tt``). Stepping both inputs together hid the difference.
     - medium
     - The tile bench steps each input alone and prints the movement of the other path (``cross_1_pct``, ``cross_2_pct``). The sizing code must take K and the gains from the extracted tile, not from the stage bench.
     - The tile bench at every corner and supply (``signoff run signoff/tiles.toml``), and the fault ``branch_inputs_swapped``, which the separate steps make visible. The sizing code is not built.
   * - D5
     - The detector bench first took the ladder's short-circuit current as the mean of the currents through its two held ends. A held end sees the whole swing of its coupled neighbour, but an uncoupled inner node follows its neighbours by 5.8 % of RF_IN (a one-off ``.ac`` probe of the schematic ladder at tt), so the inner diodes rectify less. The four-stage conversion read 7 to 10 % high against a settled ladder and a direct 433 MHz transient, and the ladder factor below puts twenty stages about 16 % high.
     - low
     - The bench scales the end currents by the ladder factor, the mean square swing across the diodes of the open, loaded ladder over that across the held end diodes, from ``.ac`` at 433 MHz (0.90 to 0.92 for four stages, 0.85 to 0.87 for twenty).
     - The direct 433 MHz transient of the extracted ``detector_4`` at tt, whose extrapolated final value of 0.992 mV lies 0.5 % under the bench's 0.997 mV (``make detector-transient``, outside CI), and the tests of the ladder factor on stand-in ladders with and without capacitors across the diodes.
   * - D6
     - On the resized pair the authority A of V_CAL runs from 0.218 at ss and 0.35 V to 0.349 at tt and 0.5 V, while d stays between 0.133 and 0.154, so A - d at ss and 0.35 V is 0.082 against the 0.125 of 2.5 sigma_ln. There the bias rail sits at 38 mV, the mirror diode leaves saturation, and the starving devices follow the branch current with an exponent of 0.68 against 0.84 to 1.04 at the other points (a one-off DC probe of the schematic branch with a replica starving device). d is a ratio of stage counts and does not follow. With m = 5, A - d must lie between 0.125 and s, about 0.20, so no cut fits all nine points. Four simulated designs, one of them with four stages, each missed at ss and 0.35 V.
     - high
     - None within the present stage. The cut is set so that A - d lies midway between 2.5 sigma_ln and s at tt and 0.4 V, and s - (A - d) stays above 0 at every point, so that the widened-NMOS faults stay catchable. The balance still lies inside the window at ss, 0.35 V and 27 C, by 1.9 sigma_ln.
     - Row ``calrange_window_supply``, unmet at ss and 0.35 V and listed in ``signoff/pending`` with the four designs in the datasheet of the VCDL tiles, section 4. The bench prints ``delay_exponent`` at every corner and supply.
   * - D7
     - A VCDL2 stack of 0.3 um width against a VCDL1 stack of 0.15 um, at the same width over length, moved d from -0.15 at ff to 0.41 at ss on the schematic, because the corners move the narrow-width current differently.
     - high
     - Both branches' stacks have the same width and gate length, 0.185/12.25 um. d then spreads by 0.022 over the nine points.
     - Rows ``calrange_offset`` and ``calrange_offset_supply`` at every corner and supply.
   * - D8
     - A starving NMOS shortened from 4 um to 0.5 um, as a first form of the widened-NMOS fault, carried 0.94 of its current at 90 mV of gate voltage (reverse short-channel effect in a one-off operating-point probe), so path 2 got slower, not faster, and the fault could not fail.
     - medium
     - The fault widens the device to 16 um at 4 um length, in a variant of the pair cell four pitches wider, which raises d by 0.197 at tt.
     - The fault ``vcdl2_nmos_widened_tile`` of ``signoff/tiles.toml``, which must fail ``calrange_window``.

   * - D9
     - At 0.4 V ngspice did not simulate the kit's flip-flops faithfully with the tolerances of the other benches. With a clock edge of 1 us at their pins, toggling ``sg13g2_dfrbp_1``, ``dfrbp_2``, ``dfrbpq_1``, ``sdfbbp_1`` and ``sdfrbp_1`` captured on the falling edge at ff or stopped with "timestep too small" on a latch node at tt, ss and ff, and the outcome moved with the options (default, ``reltol=1e-4 trtol=1``, gear, ``chgtol``, ``itl4``, ``cshunt``). Only ``reltol=1e-5 trtol=1`` with a 5 us step cap toggled right at all six corner and supply points tried. Without a step cap the whole logic, clocked through one inv_1, stopped at clock 125 at ss and 0.35 V and at ss and 0.5 V (one-off probes of the schematic netlists).
     - high
     - The logic buffers its clock through an inv_1, an inv_2 and an inv_4, the logic bench drives a clock edge of 10 ns, and it runs gear with ``reltol=1e-4``, ``trtol=1``, KLU and a 5 us step cap. With these the timer alone counted right at all nine corner and supply points over 70 clocks (one-off probes), and the logic over six periods at tt and 0.4 V, ss and 0.35 V and ff and 0.5 V (``make logic-sequence``). Without the step cap ngspice stopped on a latch node at a later clock edge.
     - The logic rows of ``signoff/tiles.toml`` at every corner and supply. The loop bench will need the same settings on the whole core, which sets its cost (R11).
   * - D10
     - At 85 C and 0.35 V, A falls below d at ss and in some mismatch samples at ff, so no balance lies inside the calibration window.
     - high
     - None yet.
     - A one-off run outside CI, listed in ``signoff/pending``.

6 Findings of the Plan's Fourth Review
======================================

The plan's fourth review read the integrator's area and the cost rows by hand calculation after the capacitor-array and wrapper tilers were signed off, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - A cost limit in transient iterations alone, over a fixed cost an iteration, let a landing that doubles the extracted nodes keep its iteration count and pass, while 6900 clocks at 8 s need 115 minutes on 8 cores.
     - high
     - The CPU seconds of one iteration are a linear function of circuit equations and MOS devices, fitted on the schematic and extracted ``vcdl_pair_5`` and ``vcdl_pair_10``. A cost row holds the seconds a clock predicted from its own run's counts, and a run outside the fitted equations, MOS devices or solver options gets no figure, so the row fails.
     - Row ``pair_cost`` of ``signoff/tiles.toml`` on ``cost_s_per_clock`` (2.06 to 2.22 s at tt, ss and ff in the three runs of ``make cost-fit``, unmet against 2 s and listed in ``signoff/pending``) and row ``cost_fit_current``, which fails when a circuit of the fit changes. The tests of ``benches/solver_cost.py`` and ``benches/cost_fit.py`` hold runs one equation or one MOS device outside the fitted range, other solver options, a log without ``rusage`` counts and garbled counts. The fit and its four circuits are given in the datasheet of the VCDL tiles, section 9.
   * - R22
     - A unit cost taken on a quiet machine under-states CI. The pair read 4.4 s a clock alone and up to 7.0 s in a loaded sign-off run, which turns 460 CPU-minutes into about 92 minutes of wall time.
     - high
     - The model is fitted on the worst of three whole runs of ``signoff/tiles.toml``, which load the machine as CI does, with each circuit's seconds an iteration averaged over its run folders within a run.
     - ``make cost-fit`` (three whole runs, outside CI) wrote ``benches/cost_model.toml``: 2.146 us an equation and 1.851 us a MOS device. In three later whole runs, one of ``make cost-check`` and two in ``.ci/run``, the prediction for the pair lay within 0.77 to 1.05 of the measured seconds at tt, ss and ff. The other circuits of the fit read 0.63 to 1.38, outside the study's bounds of 0.7 to 1.3 in every run. The measured ``cpu_s_per_clock`` stays printed and gates nothing.
   * - R23
     - A fine step sized to a share ratio of about 0.006 gives about 0.72 mV referred to V_ED at K = 0.35 and V_CAL 0.31 V below VDD, over the ripple budget r, because the drawn step ratio runs 10 % above the share ratio.
     - medium
     - The bound is stated on the drawn step ratio at the worst K and lock point.
     - The integrator bench's fine step referred to V_ED at every corner and supply: not built.

7 Review of the Resized Pair
============================

The resized VCDL pair, with its bypass-switch branch for VCDL2, had one review by no one who took part in its design, which was given the statement of work, the plan, the datasheet of the VCDL tiles and the tile bench. The review read the sign-off figures, worked by hand calculation and simulated nothing. Each finding below is given as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The bench's s assumes that the widened slow edge vanishes. The drawn 16 um fault moves d by 0.197 at tt and 0.4 V, 0.93 of the bench's s of 0.212. At tt and 0.5 V the row ``calrange_fault_supply`` reads 0.0096, under that error, and the patched tree indeed keeps A - d at +0.002 there, a balance inside the window.
     - low
     - None in the design. The statement's lock fault is judged at 0.4 V, where the drawn fault leaves A - d at -0.029 at tt (simulated) and, with its d shift scaled to 0.93 s, at about -0.040 at ss and -0.035 at ff.
     - The fault ``vcdl2_nmos_widened_tile`` fails ``calrange_top`` at 0.4 V. No row holds the drawn fault at the supply limits.
   * - V2
     - At ff the switch's cut has its knee near V_top (156 mV at 0.4 V, 233 mV at 0.5 V, from a logistic fit of A over V_CAL through each point's d, A and gain in the sign-off run, arithmetic of the review that no project script repeats), so A there follows V_top. A coarse step ratio 10 % above the share ratio, as on the drawn array, puts V_CAL(11) at 0.612 VDD instead of 0.575 VDD and cuts the drawn fault's margin at ff and 0.5 V from 0.027 to 0.002.
     - low to medium
     - V_top is taken from the drawn integrator's step ratio, with its tolerance, once the integrator exists, and the ff margins are checked again then.
     - Nothing yet. The bench fixes V_top at 0.575 VDD.
   * - V3
     - The tile fault first had to fail ``calrange_window``, whose limit holds a mismatch margin of 0.125. A widening of 2 to 3 um would move d by about 0.071, leave A - d at 0.100, fail that row and read as caught, while the statement's Monte Carlo and lock rows would still pass.
     - low to medium
     - The fault must fail ``calrange_top``, path 1 winning at V_top with no margin, so that it is caught only when no balance is left.
     - The fault ``vcdl2_nmos_widened_tile`` of ``signoff/tiles.toml``.
   * - V4
     - The authority model gives A = 0.258 at tt against the tile's 0.316, an error larger than the fault margin of 0.041 it would have to decide, and 0.177 against 0.273 at tt and 0.35 V. A cut t sized by the model would give A - d of 0.243, above s.
     - medium
     - The cut is sized against the tile's measured A at every corner and supply, and the model serves only as the factor-of-2 check.
     - Row ``authority_cross_check`` at tt (1.227). The sizing code is not built.
   * - V5
     - At ss and 0.35 V the first CO low comes in period 6 at about 113 mV, and down shares of 0.0375 V_CAL remove only about 4 mV a period, so a noiseless count of the loop's periods (arithmetic of the review, which no project script repeats) reaches the fine step in period 17. With two settling periods and the step hold, the loop run takes about 615 clocks against the plan's 450 to 550.
     - medium
     - The loop bench budgets about 620 clocks at ss and 0.35 V, or the integrator gets a larger down share at low V_CAL.
     - The ``unbuilt:bench/loop`` row of ``signoff/pending``. The loop bench and the sizing code are not built.
   * - V6
     - The hand value of the balance shares d and A with the search, so an error in either moves both and the ratio stays at 1. The row's text described a straight-line hand value that the bench no longer computes.
     - low
     - The row's text now says what it checks, that the delay follows the branch current along V_CAL and that the search lands there.
     - Row ``balance_cross_check`` and its supply form.

Checked and found sound: a rising V_CAL slows VCDL2 at every corner, supply and V_CAL up to VDD; path 2 leads at V_CAL = 0 at every point and in every sample, and a balance exists everywhere; the statement's two widened-NMOS faults still fail at 0.4 V; the fine step, the coarse C_s and the step budget fit the integrator's area and 3 mV with K of 0.08 to 0.29; the hold stays under 0.51 of its budget at ff and 0.5 V even with a 2 kHz clock and 64 clocks; the branch currents fit the 30 nA allocation at ff. The detector's offset of about 0.4 mV on V_ED may take about 0.009 from A - d at ss and 0.35 V, which is not measured.
