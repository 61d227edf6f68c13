# Embrell SG13G2 Leaf Library and Wake-Up Receiver Baseband

Embrell is a library of hand-drawn Magic layout primitives for the IHP SG13G2 process and the baseband of an always-on 433 MHz OOK wake-up receiver built from it. The receiver runs from a 0.4 V harvested rail on `sg13_lv` devices and follows the amplifier-free time-domain architecture of *A 0.25-V_DD 0.93-nW 1-Kbps Amplifier-and-Bias-Free Time-Domain Wake-Up Receiver* (Section II). It consists of an envelope detector, a VCDL time-domain comparator, an offset calibration loop and a 2 kHz ring oscillator.

## 1 Usage

Two commands set up and run everything on a fresh machine of the project's kind. The first builds every layout and netlist from source and runs sign-off, the second runs the own tests, the own layout checks and every sign-off run.

    make
    make test

`.ci/run` installs the Debian and Python packages that the build uses, prints the open items of `signoff/pending` and calls `make test`. Build products go to `build/`, which is never committed.

## 2 Sign-off

Sign-off is the command `signoff`, installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that stand in `signoff/pending`. It exits 0, so CI goes on, but the configuration is not signed off, and no release is cut while the list holds a row. The list holds every unmet figure with its best value and the run that made it, and every part of the statement of work that is not built yet. A row under which nothing fails must leave the list, so a row once met fails the run when it is missed again.

The configurations are listed in the following table.

| configuration | content |
|---|---|
| `signoff/leaves.toml` | the leaf cells, a short abutted row of them and their benches, at the corners tt, ss and ff |
| `signoff/tiles.toml` | the tiler outputs at two sizes each, with RC extraction (capacitance only on the capacitor arrays and the loop logic), the tile bench on the core's VCDL pair, the cost-fit bench on the circuits of the cost model, the detector bench on both detectors, the capacitor-array bench on both arrays and the logic bench on the loop logic |
| `signoff/wurx.limits.toml` | the locked specification of the core, copied unchanged |

Both runs end in `SIGNOFF OPEN` today. The leaves fail only the LVS of the four guard-ring cells, under a `tool:` row, and the tiles fail only their unmet design rows `tuning_sense_vcdl2`, `tuning_sense_vcdl2_supply`, `calrange_window_supply` and `pair_cost`.

A cost row never gates on measured CPU seconds, because they move with the load on the machine. The bench prints ngspice's `rusage` counts (transient iterations and accepted time points a clock, circuit equations) and the MOS device count of its `inventory`. The row then holds the CPU seconds a clock predicted from those counts through the cost model `benches/cost_model.toml`, which gives the seconds of one transient iteration as a linear function of equations and MOS devices. The model is fitted by `make cost-fit` on the worst of three whole runs of `signoff/tiles.toml`, outside CI. A run whose equations, MOS devices or solver options lie outside the fitted range gets no predicted figure, so its cost row fails until the model is fitted again. The measured CPU seconds a clock stay printed and gate nothing. `make cost-check` holds the prediction of one more whole run against its measured seconds.

## 3 Tools

The build needs the tools below. All of them except the Python packages are part of the machine image and are not served by a package registry.

| tool | use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and the benches at every corner |
| Magic 8.3 | painting the leaves, GDS output, extraction inside sign-off |
| Netgen | LVS inside sign-off |
| ngspice 45 | benches, with the kit's `.spiceinit` and `cornerMOSlv.lib` |
| KLayout | the kit's DRC deck inside sign-off, and the kit's LVS deck (`run_lvs.py`, deep mode) in the own checks |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2`; the Makefile exports `PDK=ihp-sg13g2` |
| Tcl, GNU Make, rsync, patch | painters and the build |
| Python 3 with pytest and klayout | post scripts of the benches, the own layout checks and their tests; `PYTHON_EXE` names the Python that runs the kit's LVS deck, python3 where it is not set |
| GNU time, bc | the studies that run outside CI (`make stage-tolerance`, `stage-cpu`, `tile-solver`, `switch-leakage`, `rectifier-choice`, `junction-average`, `pd-tolerance`, `ring-leakage`, `detector-transient`) |

## 4 Repository

| folder | content |
|---|---|
| `magic/` | project magicrc, the drawing procedures shared by every painter, and the script that saves the kit's standard cells as read-only views of its GDS at build time |
| `leaves/` | one painter and one SPICE netlist per leaf |
| `tilers/` | Magic Tcl tilers, which write a layout and its netlist from the same parameters |
| `blocks/` | hand-written netlists of the blocks that a tiler places, such as the loop logic of kit standard cells |
| `benches/` | ngspice decks and the post scripts; the build copies the kit's `.spiceinit` beside them |
| `checks/` | own layout checks: the kit's KLayout LVS deck on every cell, the guard-ring and shield check, and the latch-up distance check |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | own tests, with inputs in `tests/cases/` |
| `doc/` | the design review table and design notes |

A bench runs standalone from its folder once `make layouts` has copied the start-up file, for example `cd benches && PDK=ihp-sg13g2 ngspice -b stage.sp`. The tile bench needs the tiles' netlists in `build/tiles/`, which the same command writes.
