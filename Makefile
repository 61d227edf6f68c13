# ============================================================================
# Makefile  Build and sign-off of the Embrell leaf library
# ============================================================================

export PDK := ihp-sg13g2

# Python that runs the kit's KLayout LVS deck
export PYTHON_EXE ?= $(shell command -v python3)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds ihp-sg13g2)
endif

MAGIC  := magic -dnull -noconsole -rcfile magic/project.magicrc
LEAVES := dstage_pair dstage_dummy vcdl_branch pd_flop cap_unit rectifier_stage guard_ring_p \
          guard_ring_n dstage_single dstage_offset ved_branch vcal_branch
CELLS  := $(LEAVES) guard_ring_p_wide guard_ring_n_wide abutment_row
TILES  := vcdl_5 vcdl_10 vcdl_pair_5 vcdl_pair_10 detector_4 detector_20 cap_array_11x11 cap_array_5x6 \
          vcdl_5_ring_p cap_array_5x6_ring_n socl_timer socl_logic
MAGS   := $(CELLS:%=build/mag/%.mag) $(TILES:%=build/mag/%.mag)

# ----------------------------------------------------------------- targets ---
.PHONY: all layouts signoff test own-tests checks stage-tolerance stage-cpu tile-solver switch-leakage rectifier-choice \
        junction-average pd-tolerance ring-leakage detector-transient cost-fit cost-check logic-sequence clean

all: layouts signoff

# The kit's start-up file beside the standalone decks, taken from the kit at
# build time and never committed
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

benches/.spiceinit: $(SPICEINIT)
	cp $< $@

layouts: $(MAGS) benches/.spiceinit

# paint CELL: run the first prerequisite in Magic, which writes build/mag/CELL.mag
define paint
	@mkdir -p build/mag build/log
	$(MAGIC) $< </dev/null >build/log/$(1).magic.log 2>&1 || { cat build/log/$(1).magic.log; exit 1; }
	@test -s $@ || { echo "no layout written for $(1)"; cat build/log/$(1).magic.log; exit 1; }
endef

build/mag/%.mag: leaves/%.tcl magic/draw.tcl magic/project.magicrc
	$(call paint,$*)

# The dummy's painter draws its devices with the pair's procedures
build/mag/dstage_dummy.mag: leaves/dstage_pair.tcl

# The single-stage painter writes the plain stage and the offset stage, and
# draws both with the pair's procedures
build/mag/dstage_single.mag build/mag/dstage_offset.mag &: leaves/dstage_single.tcl leaves/dstage_pair.tcl \
        magic/draw.tcl magic/project.magicrc
	$(call paint,dstage_single)

# The branch painter writes both tuning branches of the pair
build/mag/ved_branch.mag build/mag/vcal_branch.mag &: leaves/ved_branch.tcl magic/draw.tcl magic/project.magicrc
	$(call paint,ved_branch)

# Each ring painter writes its leaf at two sizes
build/mag/guard_ring_p.mag build/mag/guard_ring_p_wide.mag &: leaves/guard_ring_p.tcl leaves/guard_ring.tcl \
        magic/draw.tcl magic/project.magicrc
	$(call paint,guard_ring_p)

build/mag/guard_ring_n.mag build/mag/guard_ring_n_wide.mag &: leaves/guard_ring_n.tcl leaves/guard_ring.tcl \
        magic/draw.tcl magic/project.magicrc
	$(call paint,guard_ring_n)

build/mag/abutment_row.mag: tests/cases/abutment_row.tcl build/mag/dstage_pair.mag build/mag/dstage_dummy.mag
	$(call paint,abutment_row)

# ------------------------------------------------------------- kit cells ---
# The kit's standard cells that the logic places, saved from the kit's GDS
# at build time and never committed
LOGIC     := blocks/socl_logic.spice
KIT_CELLS := $(sort $(shell sed -n 's/^[Xx].*[[:space:]]\(sg13g2_[[:alnum:]_]*\)[[:space:]]*$$/\1/p' $(LOGIC)))
KIT_MAGS  := $(KIT_CELLS:%=build/mag/%.mag)

$(KIT_MAGS) &: magic/kit_cells.tcl magic/project.magicrc $(LOGIC)
	@mkdir -p build/mag build/log
	KIT_CELLS="$(KIT_CELLS)" $(MAGIC) magic/kit_cells.tcl </dev/null >build/log/kit_cells.magic.log 2>&1 \
	    || { cat build/log/kit_cells.magic.log; exit 1; }
	@for mag in $(KIT_MAGS); do test -s $$mag || { echo "no layout $$mag"; cat build/log/kit_cells.magic.log; exit 1; }; done

# ------------------------------------------------------------------ tiles ---
# contents CELL: what a ring around a built cell waits for
contents = leaves/guard_ring.tcl build/mag/$(1).mag \
           $(if $(filter $(1),$(TILES)),build/tiles/$(1).spice,leaves/$(1).spice)

# tile CELL,TILER,PARAMETERS: the tiler writes the layout and the netlist.
# The ring tiler's first parameter is its contents, and the row tiler's is
# its netlist.
define tile
build/mag/$(1).mag build/tiles/$(1).spice &: tilers/$(2).tcl tilers/tile.tcl tilers/vcdl.tcl \
        leaves/dstage_pair.tcl magic/draw.tcl magic/project.magicrc $$(LEAVES:%=build/mag/%.mag) \
        $(if $(filter ring_wrap,$(2)),$(call contents,$(firstword $(3)))) \
        $(if $(filter stdcell_row,$(2)),$$(KIT_MAGS) $(firstword $(3)))
	@mkdir -p build/log
	TILE=$(1) TILE_ARGS="$(3)" $$(MAGIC) tilers/$(2).tcl </dev/null >build/log/$(1).magic.log 2>&1 \
	    || { cat build/log/$(1).magic.log; exit 1; }
	@test -s build/mag/$(1).mag && test -s build/tiles/$(1).spice \
	    || { echo "no layout or netlist written for $(1)"; cat build/log/$(1).magic.log; exit 1; }
endef

# the core's stage count and one twice as long; pairs with their offset
# stages in proportion, each a plain stage
$(eval $(call tile,vcdl_5,vcdl,5))
$(eval $(call tile,vcdl_10,vcdl,10))
$(eval $(call tile,vcdl_pair_5,vcdl_pair,5 1 dstage_single))
$(eval $(call tile,vcdl_pair_10,vcdl_pair,10 2 dstage_single))

# the core's detector, the largest even count that settles at ss, and the
# tiler's default
$(eval $(call tile,detector_4,detector,4))
$(eval $(call tile,detector_20,detector,20))

# the integrator's C_s and C_H within the area budget, and a small array
# with C_s on both sides of its channel
$(eval $(call tile,cap_array_11x11,cap_array,11 11 1))
$(eval $(call tile,cap_array_5x6,cap_array,5 6 2))

# the core's VCDL in an N-tap ring and the small array in an isolated P-tap
# ring, each at the least clearance of its kind
$(eval $(call tile,vcdl_5_ring_p,ring_wrap,vcdl_5 p 1.80))
$(eval $(call tile,cap_array_5x6_ring_n,ring_wrap,cap_array_5x6 n 0.60))

# the loop's timer in one row, and the whole logic in the eight rows that
# give it the least area
$(eval $(call tile,socl_timer,stdcell_row,$(LOGIC) socl_timer 1))
$(eval $(call tile,socl_logic,stdcell_row,$(LOGIC) socl_logic 8))

signoff: layouts
	signoff run signoff/leaves.toml
	signoff run signoff/tiles.toml

own-tests: layouts
	python3 -m pytest -q -rxX tests

test: layouts own-tests checks signoff

# ------------------------------------------------------------- own checks ---
# The kit's KLayout LVS deck, the guard-ring and shield check and the
# latch-up distance check, on the GDS
# that Magic writes from each built layout. A failure that a row of
# signoff/pending covers is printed as open, and a pass under such a row
# fails until the row is removed.
.PRECIOUS: build/gds/%.gds
build/gds/%.gds: build/mag/%.mag magic/gds.tcl
	@mkdir -p build/log
	CELL=$* $(MAGIC) magic/gds.tcl </dev/null >build/log/$*.gds.log 2>&1 || { cat build/log/$*.gds.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

NETLIST_guard_ring_p_wide := leaves/guard_ring_p.spice
NETLIST_guard_ring_n_wide := leaves/guard_ring_n.spice
NETLIST_abutment_row      := tests/cases/abutment_row.spice
netlist = $(or $(NETLIST_$(1)),$(if $(filter $(1),$(TILES)),build/tiles/$(1).spice,leaves/$(1).spice))

# judge CHECK,COMMAND: the command's result for the cell against the list
define judge
	@mkdir -p $(@D)
	@$(2); python3 checks/pending.py --result $$? checks:$(1):$*
	@touch $@
endef

.SECONDEXPANSION:
build/klayout_lvs/%.ok: build/gds/%.gds checks/klayout_lvs.py checks/pending.py signoff/pending $$(call netlist,$$*)
	$(call judge,klayout_lvs,python3 checks/klayout_lvs.py --cell $* --layout $< \
	    --netlist $(call netlist,$*) --run-dir build/klayout_lvs/$*)

build/guard_rings/%.ok: build/gds/%.gds checks/guard_rings.py checks/guard_rings.list checks/pending.py signoff/pending
	$(call judge,guard_rings,python3 checks/guard_rings.py --list checks/guard_rings.list --cell $* $<)

build/latchup/%.ok: build/gds/%.gds checks/latchup.py checks/guard_rings.py checks/pending.py signoff/pending
	$(call judge,latchup,python3 checks/latchup.py --cell $* $<)

# Every cell's result is printed before a failure stops the build
checks: layouts
	@$(MAKE) --no-print-directory -k -j4 $(CELLS:%=build/klayout_lvs/%.ok) $(TILES:%=build/klayout_lvs/%.ok) \
	    $(CELLS:%=build/guard_rings/%.ok) $(TILES:%=build/guard_rings/%.ok) \
	    $(CELLS:%=build/latchup/%.ok) $(TILES:%=build/latchup/%.ok)

# ------------------------------------------------------ studies outside CI ---
# study NAME: a run folder under build/study with the kit's start-up file
define study
	@mkdir -p build/study/$(1)
	@cp $(SPICEINIT) build/study/$(1)/
endef

# sweep NAME,BENCH,CASES,EDIT,FIGURES: the bench at tt once for each case
# "options/step", with EDIT setting the output step
define sweep
	$(call study,$(1))
	@for case in $(3); do \
	    options=$${case%/*}; step=$${case#*/}; \
	    sed -e "s|^.option .*|.option $$options|" -e "$(4)" \
	        -e "s|\.\./leaves/|$(CURDIR)/leaves/|" benches/$(2).sp >build/study/$(1)/$(2).sp; \
	    (cd build/study/$(1) && ngspice -b $(2).sp >$(2).log 2>&1); \
	    printf '%-46s %-5s %s\n' "$$options" "$$step" \
	        "$$(grep -E '^($(5))' build/study/$(1)/$(2).log | tr '\n' ' ')"; \
	done
endef

# The stage bench with its solver options and output step varied
TOLERANCES := "reltol=1e-4 trtol=1/20u" "reltol=1e-4 trtol=1/10u" "reltol=1e-4 trtol=1/50u" \
              "reltol=1e-5/0.1u" "reltol=1e-3/20u" "reltol=1e-3/2u"

stage-tolerance:
	$(call sweep,stage_tolerance,stage,$(TOLERANCES),s|tran 1u|tran $$step|,delay_a_us|gain_pct_per_mv)

# CPU figure of the stage bench against the process's user time, less a run
# of the same deck with its transients taken out
stage-cpu:
	$(call study,stage_cpu)
	@sed -e "s|\.\./leaves/|$(CURDIR)/leaves/|" benches/stage.sp >build/study/stage_cpu/full.sp
	@sed -e '/^\* nominal tuning/,/^\.endc/{/^\.endc/!d}' build/study/stage_cpu/full.sp >build/study/stage_cpu/static.sp
	@cd build/study/stage_cpu && \
	    /usr/bin/time -f "%U" -o full.time ngspice -b full.sp >full.log 2>&1 && \
	    /usr/bin/time -f "%U" -o static.time ngspice -b static.sp >static.log 2>&1
	@echo "transient time, rusage: $$(grep 'Transient analysis time' build/study/stage_cpu/full.log | tail -1 | sed 's/.*= *//') s"
	@echo "user time, full less static: $$(echo "$$(tail -1 build/study/stage_cpu/full.time) - $$(tail -1 build/study/stage_cpu/static.time)" | bc) s"
	@python3 benches/cpu_per_clock.py build/study/stage_cpu/full.log

# The tile bench on the extracted pair for each solver setting
# "options/step", against the converged run first in the list, at tt and at
# ss and 0.35 V, where the edges are slowest. signoff sim writes the
# extracted run deck of each point, and exits 1 where a row misses there,
# which the study does not judge; each case edits a copy of the deck. Every
# case runs STUDY_REPEATS times, STUDY_JOBS at a time, one by default,
# because the CPU time of one deck scatters by some 15 % between runs here.
TILE_SOLVER := "reltol=1e-5/0.1u" \
               "reltol=1e-3/20u" "reltol=1e-4 trtol=1/20u" "reltol=1e-3 trtol=1 chgtol=1e-16/20u" \
               "reltol=1e-4 trtol=1 method=gear/20u" "reltol=1e-4 trtol=1 klu/20u" "reltol=2e-4 trtol=1 klu/20u" \
               "reltol=1e-3 trtol=1 chgtol=1e-15 klu/20u" "reltol=1e-5 trtol=1 klu/20u" \
               "reltol=1e-4 trtol=1 klu/2u" "reltol=1e-4 trtol=1 klu/1u" "reltol=2e-4 trtol=1 klu/1u" \
               "reltol=1e-3 trtol=1 chgtol=1e-16 klu/1u" "reltol=1e-4 trtol=1 klu/0.5u"
TILE_POINTS   := tt ss_vdd_0.35
TILE_FIGURES  := delay_1_us|delay_2_us|gain_1_pct_per_mv|gain_2_pct_per_mv|vcal_balance_mv|search_steps
STUDY_JOBS    ?= 1
STUDY_REPEATS ?= 2

tile-solver: layouts
	$(call study,tile_solver)
	@index=0; for case in $(TILE_SOLVER); do index=$$((index + 1)); echo "$$index $$case"; done \
	    >build/study/tile_solver/cases
	@for point in $(TILE_POINTS); do \
	    corner=$${point%%_*}; supply=$$(echo $$point | sed -n 's/.*_vdd_//p'); \
	    signoff sim signoff/tiles.toml tile --corner $$corner $${supply:+--at vdd=$$supply} --samples 0 \
	        >build/study/tile_solver/$$point.log 2>&1; \
	    test -s build/signoff/tiles.sim.tile/spec/tile/$$point/run.sp \
	        || { cat build/study/tile_solver/$$point.log; exit 1; }; \
	    mkdir -p build/study/tile_solver/$$point; \
	    cp $(SPICEINIT) build/signoff/tiles.sim.tile/spec/tile/$$point/run.sp \
	        build/signoff/tiles.sim.tile/spec/tile/$$point/cells.spice build/study/tile_solver/$$point/; \
	done
	@for point in $(TILE_POINTS); do while read -r index case; do \
	    options=$${case%/*}; step=$${case#*/}; \
	    sed -e "s|^\.option reltol.*|.option $$options|" -e "s|^set tstep = .*|set tstep = $$step|" \
	        build/study/tile_solver/$$point/run.sp >build/study/tile_solver/$$point/case$$index.sp; \
	    for repeat in $$(seq $(STUDY_REPEATS)); do echo "$$point $$index $$repeat"; done; \
	done <build/study/tile_solver/cases; done | \
	    xargs -P $(STUDY_JOBS) -L 1 sh -c 'cd build/study/tile_solver/$$0 && ngspice -b case$$1.sp >case$$1_$$2.log 2>&1 || true'
	@for point in $(TILE_POINTS); do \
	    echo "---- $$point"; \
	    while read -r index case; do \
	        printf '%-44s %s cpu_s_per_clock =%s\n' "$$case" \
	            "$$(grep -E '^($(TILE_FIGURES)) = ' build/study/tile_solver/$$point/case$${index}_1.log | tr '\n' ' ')" \
	            "$$(for repeat in $$(seq $(STUDY_REPEATS)); do \
	                python3 benches/cpu_per_clock.py build/study/tile_solver/$$point/case$${index}_$$repeat.log 2>&1 \
	                | sed 's/.*= */ /'; done | tr -d '\n')"; \
	    done <build/study/tile_solver/cases; \
	done

# Cost model of one transient iteration, from the worst of three whole
# sign-off runs of the tiles. Each run is kept whatever its verdict,
# because a stale model fails rows while the logs still serve the fit.
COST_STUDY := build/study/cost_fit

# whole_run NAME: one whole run of signoff/tiles.toml, its spec folder kept
define whole_run
	@mkdir -p $(COST_STUDY)
	signoff run signoff/tiles.toml >$(COST_STUDY)/$(1).log 2>&1 || true
	@rm -rf $(COST_STUDY)/$(1) && cp -r build/signoff/tiles/spec $(COST_STUDY)/$(1)
endef

cost-fit: layouts
	$(call whole_run,run1)
	$(call whole_run,run2)
	$(call whole_run,run3)
	python3 benches/cost_fit.py fit --write benches/cost_model.toml $(COST_STUDY)/run1 $(COST_STUDY)/run2 $(COST_STUDY)/run3

# predicted against measured seconds in one more whole run
cost-check: layouts
	$(call whole_run,check)
	python3 benches/cost_fit.py check $(COST_STUDY)/check $(COST_STUDY)/run1

# Off-switch leakage of the integrator, at two corners and two temperatures
switch-leakage:
	$(call study,switch_leakage)
	@for corner in tt ff; do for temp in 27 85; do \
	    sed -e "s|mos_tt|mos_$$corner|" -e "s|^.param len|.temp $$temp\n.param len|" \
	        benches/switch_leakage.sp >build/study/switch_leakage/probe.sp; \
	    echo "$$corner $$temp C"; \
	    (cd build/study/switch_leakage && ngspice -b probe.sp 2>&1 | grep '^length'); \
	done; done

# Zero-bias conductance per femtofarad of the rectifier candidates
rectifier-choice:
	$(call study,rectifier_choice)
	@for corner in tt ss ff; do \
	    sed -e "s/_tt/_$$corner/" benches/rectifier_choice.sp >build/study/rectifier_choice/probe.sp; \
	    echo "$$corner"; \
	    (cd build/study/rectifier_choice && ngspice -b probe.sp 2>&1 | grep -E '^(length|[0-9])'); \
	done

# Phase-detector offset against solver tolerances and output step, at tt
PD_TOLERANCES := "reltol=1e-5 trtol=1 chgtol=1e-18 vntol=1e-8/100n" \
                 "reltol=1e-5 trtol=1 chgtol=1e-18 vntol=1e-8/200n" \
                 "reltol=1e-5 trtol=1 chgtol=1e-18 vntol=1e-8/1u" \
                 "reltol=1e-4 trtol=1/200n" "reltol=1e-4 trtol=1/1u"

pd-tolerance:
	$(call sweep,pd_tolerance,pd,$(PD_TOLERANCES),s|^set step = .*|set step = $$step|,offset_ns|hysteresis_ns|wrong_decisions)

# Average current of a built-in junction diode at 10 kHz and 433 MHz
junction-average:
	$(call study,junction_average)
	@cp benches/junction_average.sp build/study/junction_average/
	@cd build/study/junction_average && ngspice -b junction_average.sp 2>&1 | grep 'Hz:'

# Direct 433 MHz transient of the extracted four-stage detector at tt, with
# V_ED open, beside the detector bench's conversion at the same amplitude.
# signoff sim writes the extracted cells and exits 1 where a row misses,
# which the study does not judge.
DETECTOR_RUN := build/signoff/tiles.sim.detector/spec/detector/tt

detector-transient: layouts
	$(call study,detector_transient)
	@signoff sim signoff/tiles.toml detector --corner tt --samples 0 >build/study/detector_transient/sim.log 2>&1 || true
	@test -s $(DETECTOR_RUN)/cells.spice || { cat build/study/detector_transient/sim.log; exit 1; }
	@cp $(DETECTOR_RUN)/cells.spice build/study/detector_transient/
	@{ head -1 benches/detector_transient.sp; sed -n '2,/^\.include cells\.spice/p' $(DETECTOR_RUN)/run.sp; \
	    tail -n +2 benches/detector_transient.sp | grep -v -E '^\.(lib|include|param vdd)'; } \
	    >build/study/detector_transient/run.sp
	@cd build/study/detector_transient && ngspice -b run.sp >run.log 2>&1
	@grep -E '^(ved_settled_mv|ved_final_mv|rise_mv|settling_left_pct|settled_us) = ' build/study/detector_transient/run.log
	@grep -E '^conversion_2_mv = ' $(DETECTOR_RUN)/run.log

# Junction leakage of the isolated well of either NMOS ring, which no
# extraction holds, from the kit's isolbox model
ring-leakage:
	$(call study,ring_leakage)
	@for size in 14u/12u 40u/20u; do for temp in 27 85; do \
	    sed -e "s|^.param width .*|.param width  = $${size%/*}|" -e "s|^.param height .*|.param height = $${size#*/}|" \
	        -e "s|^.option gmin|.temp $$temp\n.option gmin|" benches/ring_leakage.sp >build/study/ring_leakage/probe.sp; \
	    echo "$${size%/*} x $${size#*/}, $$temp C: $$(cd build/study/ring_leakage && ngspice -b probe.sp 2>&1 | grep '^supply')"; \
	done; done

# The logic bench over six counting periods, which reach the fine step and
# a reversal there, on the extracted socl_logic at every corner and supply
# given in LOGIC_POINTS, STUDY_JOBS at a time. CI runs its first three.
LOGIC_STUDY  := build/study/logic_sequence
LOGIC_POINTS ?= tt_0.4 tt_0.35 tt_0.5 ss_0.4 ss_0.35 ss_0.5 ff_0.4 ff_0.35 ff_0.5

logic-sequence: layouts
	$(call study,logic_sequence)
	@signoff extract signoff/tiles.toml socl_logic >$(LOGIC_STUDY)/extract.log 2>&1 \
	    || { cat $(LOGIC_STUDY)/extract.log; exit 1; }
	@for point in $(LOGIC_POINTS); do \
	    corner=$${point%_*}; supply=$${point#*_}; mkdir -p $(LOGIC_STUDY)/$$point; \
	    cp $(SPICEINIT) build/extracted/socl_logic.spice $(LOGIC_STUDY)/$$point/; \
	    { echo "* Logic bench over six periods at $$corner and $$supply V"; \
	      echo ".lib cornerMOSlv.lib mos_$$corner"; echo ".temp 27"; \
	      sed -e '1d' -e '/^\.lib /d' -e 's|^\.include .*socl_logic.spice|.include socl_logic.spice|' \
	          -e "s|^\.param vdd .*|.param vdd     = $$supply|" -e 's|^\.param periods .*|.param periods = 6|' \
	          benches/logic.sp; } >$(LOGIC_STUDY)/$$point/run.sp; \
	done
	@echo $(LOGIC_POINTS) | tr ' ' '\n' | \
	    xargs -P $(STUDY_JOBS) -I{} sh -c 'cd $(LOGIC_STUDY)/{} && ngspice -b run.sp >run.log 2>&1 || true'
	@for point in $(LOGIC_POINTS); do \
	    echo "---- $$point"; \
	    grep -E '^(co_period_[0-9]|step_units_[0-9]|period_clocks|up_clock|down_clock|precharge_us|gap_ns|current_na|leakage_na) = ' \
	        $(LOGIC_STUDY)/$$point/run.log | tr '\n' ' '; echo; \
	    SIGNOFF_DIR=$(LOGIC_STUDY)/$$point python3 benches/switching_current.py --cells $(LOGIC_STUDY)/$$point/socl_logic.spice; \
	done

clean:
	rm -rf build
