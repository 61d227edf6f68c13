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
          guard_ring_n
CELLS  := $(LEAVES) guard_ring_p_wide guard_ring_n_wide abutment_row
MAGS   := $(CELLS:%=build/mag/%.mag)

# ----------------------------------------------------------------- targets ---
.PHONY: all layouts signoff test own-tests checks stage-tolerance stage-cpu switch-leakage rectifier-choice \
        junction-average pd-tolerance ring-leakage clean

all: layouts signoff

layouts: $(MAGS)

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

# Each ring painter writes its leaf at two sizes
build/mag/guard_ring_p.mag build/mag/guard_ring_p_wide.mag &: leaves/guard_ring_p.tcl leaves/guard_ring.tcl \
        magic/draw.tcl magic/project.magicrc
	$(call paint,guard_ring_p)

build/mag/guard_ring_n.mag build/mag/guard_ring_n_wide.mag &: leaves/guard_ring_n.tcl leaves/guard_ring.tcl \
        magic/draw.tcl magic/project.magicrc
	$(call paint,guard_ring_n)

build/mag/abutment_row.mag: tests/cases/abutment_row.tcl build/mag/dstage_pair.mag build/mag/dstage_dummy.mag
	$(call paint,abutment_row)

signoff: layouts
	signoff run signoff/leaves.toml

own-tests: layouts
	python3 -m pytest -q tests

test: layouts own-tests checks signoff

# ------------------------------------------------------------- own checks ---
# The kit's KLayout LVS deck and the guard-ring and shield check, on the GDS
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
netlist = $(or $(NETLIST_$(1)),leaves/$(1).spice)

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

# Every cell's result is printed before a failure stops the build
checks: layouts
	@$(MAKE) --no-print-directory -k -j4 $(CELLS:%=build/klayout_lvs/%.ok) $(CELLS:%=build/guard_rings/%.ok)

# ------------------------------------------------------ studies outside CI ---
# study NAME: a run folder under build/study with the kit's start-up file
define study
	@mkdir -p build/study/$(1)
	@cp benches/.spiceinit build/study/$(1)/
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
	$(call sweep,stage_tolerance,stage,$(TOLERANCES),s|tran 20u|tran $$step|,delay_a_us|gain_pct_per_mv)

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

# Junction leakage of the isolated well of either NMOS ring, which no
# extraction holds, from the kit's isolbox model
ring-leakage:
	$(call study,ring_leakage)
	@for size in 14u/12u 40u/20u; do for temp in 27 85; do \
	    sed -e "s|^.param width .*|.param width  = $${size%/*}|" -e "s|^.param height .*|.param height = $${size#*/}|" \
	        -e "s|^.option gmin|.temp $$temp\n.option gmin|" benches/ring_leakage.sp >build/study/ring_leakage/probe.sp; \
	    echo "$${size%/*} x $${size#*/}, $$temp C: $$(cd build/study/ring_leakage && ngspice -b probe.sp 2>&1 | grep '^supply')"; \
	done; done

clean:
	rm -rf build
