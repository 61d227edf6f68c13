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
     - The rectifier bench on the extracted ``rectifier_stage`` at tt, ss and ff: rows ``detector_settling`` (a 4-stage ladder within 200 us), ``rectifier_coupling`` and ``square_law_check`` of ``signoff/leaves.toml``. A plain ``sg13_lv_nmos`` of 1 um length gives the most conductance per femtofarad at ss (``make rectifier-choice``). The section time constant is 18.4 us at ss, so the largest ladder within 0.2 ms has 5 stages (184 us) and 20 stages take 2.9 ms (``signoff run signoff/leaves.toml``). The detector bench on the extracted ``detector_4`` and ``detector_20``, each loaded by the VCDL1 branch of an extracted pair, gives a time constant of 34.2, 162.6 and 8.23 us at tt, ss and ff for four stages and 570 to 2863 us for twenty (``signoff run signoff/tiles.toml``). Rows ``detector_settling`` and ``detector_settling_supply`` hold four stages under 200 us at every corner and at 0.35 V and 0.5 V, where ss and 0.5 V gives 176 us. The 4-stage RF transient at tt settles to within 0.5 % of the bench's conversion (``make detector-transient``, outside CI).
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
     - The tile bench gives the balance points at all nine corner and supply points (``signoff/tiles.toml``, rows ``balance_floor`` and ``balance_floor_supply``) and sigma_ln at tt (row ``balance_spread``, unmet at 0.0756 against 0.05 and listed in ``signoff/pending``). The sizing test of the inequality and both widened-NMOS fault entries are not built.
   * - R10
     - At tt a lock took 160 clocks, halving the coarse step to the fine step 128 and a bisection of the step 160 more, about 480 clocks in all and 700 with an 11-period lock, against 300.
     - high
     - A loop run stops at the first fall of CO or after period 12, settles for at most two periods after the fine step, and takes the step from two held V_ED points of 64 clocks and a probit fit. The fit is checked once against a full bisection outside CI.
     - The loop bench with its clock count a run, and the bisection cross-check: not built.
   * - R11
     - The CI table left out the fault runs and assumed a cost per clock that the extracted lines alone already reach, so the whole CI came to about 430 CPU-minutes.
     - high
     - A budget of 1.5 CPU-seconds a clock for the core and 550 clocks a run, the fault runs in the table, an mc bench that judges each sample at the two window edges only, and the cost of the lines and of the logic measured before the core is assembled.
     - The row ``pair_cost`` of ``signoff/tiles.toml`` at 2 s a clock, half of the core's 4 s, on the cost predicted from the tile bench's solver counts (R21), unmet at 3.33 to 3.56 s at tt, ss and ff (``signoff run signoff/tiles.toml``) and listed in ``signoff/pending``, and the solver study ``make tile-solver`` outside CI. The extracted pair alone costs 4.39 to 4.54 CPU-seconds a clock at tt at the settings of D1, run alone, so the budget of the core does not hold with the present lines. The cost of the logic and a timed CI run on 2 cores are not built.
   * - R12
     - The hold-leakage rule covered one counting period at ff. The step measurement holds V_CAL for several periods, the tuned gate of the VCDL2 branch gives 0.66 pA at tt and 2.2 pA at ff into C_H, and at ss and 0.35 V a counting period lasts about 162 ms.
     - high
     - The drift budget covers the longest hold in clocks at ff and 85 C and at ss and 0.35 V, the tuned gate area and K are sized from it, and C_s is precharged by a short pulse.
     - The integrator hold bench at the step-measurement length: not built.
   * - R13
     - The current was allocated at tt, but the branch currents are 3.4 times larger at ff, where parts on their tt targets draw about 69 nA before the logic's leakage.
     - medium
     - The allocation is made at ff, 27 C and 0.4 V, and the current bench runs ff first.
     - The current row at ff and the logic bench's current at tt and ff: not built.

4 Findings During Design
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
     - The solver study ``make tile-solver``, with its table in the datasheet of the VCDL tiles, section 6, and the ``cpu_s_per_clock`` figure of the stage and tile benches. Both studies, ``make tile-solver`` and the earlier ``make stage-tolerance`` on the schematic netlists, run outside CI.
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

5 Findings of the Plan's Fourth Review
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
     - Row ``pair_cost`` of ``signoff/tiles.toml`` on ``cost_s_per_clock`` (3.33 to 3.56 s at tt, ss and ff in ``signoff run signoff/tiles.toml``, unmet against 2 s and listed in ``signoff/pending``) and row ``cost_fit_current``, which fails when a circuit of the fit changes. The tests of ``benches/solver_cost.py`` and ``benches/cost_fit.py`` hold runs one equation or one MOS device outside the fitted range, other solver options, a log without ``rusage`` counts and garbled counts. The fit and its four circuits are given in the datasheet of the VCDL tiles, section 8.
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
