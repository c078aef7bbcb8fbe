# mk/sweeps.mk: sweeps too long for CI (mismatch and crossings), recorded in doc/

SWEEP_JOBS ?= 2
SWEEP_OUT ?= build/sweeps
CROSSINGS_CONFIG := signoff/sweeps/crossings.toml
MISMATCH_CONFIG := signoff/sweeps/mismatch.toml
CROSSINGS_REPORT ?= doc/crossings.md
MISMATCH_REPORT ?= doc/mismatch.md
SWEEP_SOURCES = $(wildcard ip/*.sp benches/*.sp benches/inc/*.sp rtl/*.sv layout/*.tcl signoff/kalm_rail*.toml \
    signoff/kalm_rail/*.toml signoff/sweeps/*.toml)

# crossings of the ranges, each a [[corner]] of the crossings configuration
CROSSINGS := ss_cold ss_cold_1v98 ff_hot_1v62 ss_hot_1v98 ss_hot_1v62 ff_cold_1v62 ff_cold_1v98 \
    ss_rc_low_1v62 ss_rc_low_1v98 ff_rc_high_1v62 ff_rc_high_1v98

# Name each run BENCH+NAME-VALUE+..., one value a condition, so that every run has its own folder
# and a bench that fails takes no other run's figures with it.
CROSSING_RUNS := load_step+cload-100p load_step+cload-500p load_step+cload-500p+istep-1m \
    startup+iload-0 startup+iload-10m trip \
    loop_ac+iload-0+cload-100p loop_ac+iload-100u+cload-100p loop_ac+iload-10m+cload-100p \
    loop_ac+iload-0+cload-500p loop_ac+iload-100u+cload-500p loop_ac+iload-10m+cload-500p \
    psr+cload-100p psr+cload-500p dc_load iq comp_delay

MC_SAMPLES ?= 200
MC_BENCHES ?= dc_load trip
MC_CORNERS ?= tt ss_cold ff_hot

# the command as given, with the lists that it narrowed
given = $(if $(filter command line,$(origin $(1))), $(1)='$($(1))')

CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach run,$(CROSSING_RUNS),$(SWEEP_OUT)/crossings/$(corner)/$(run).log))
MC_LOGS := $(foreach bench,$(MC_BENCHES),$(foreach corner,$(MC_CORNERS),$(SWEEP_OUT)/mismatch/$(corner)/$(bench).log))

# record the commit and the circuit's files: $(call sweep_source,FOLDER,start|end)
sweep_source = { date -u +%Y-%m-%dT%H:%M:%SZ; git log -1 --format=%h; git status --short ip/ benches/ rtl/ layout/ signoff/; } \
    > $(1)/source.$(2); sha1sum $(SWEEP_SOURCES) > $(1)/sums.$(2)

.PHONY: crossings crossing-runs mc mc-runs

# every block's shortest bench at each crossing, then signoff's tables collected in doc/crossings.md
crossings: cosim gds
	rm -rf $(SWEEP_OUT)/crossings
	mkdir -p $(SWEEP_OUT)/crossings
	@$(call sweep_source,$(SWEEP_OUT)/crossings,start)
	$(MAKE) --no-print-directory -j$(SWEEP_JOBS) crossing-runs
	@$(call sweep_source,$(SWEEP_OUT)/crossings,end)
	$(PYTHON) tools/sweep_report.py crossings --config $(CROSSINGS_CONFIG) --runs $(SWEEP_OUT)/crossings \
	    --corners $(CROSSINGS) --names $(CROSSING_RUNS) --output $(CROSSINGS_REPORT) \
	    --command "make crossings$(call given,CROSSINGS)$(call given,CROSSING_RUNS)"

crossing-runs: $(CROSSING_LOGS)

# Run signoff on one core: make itself runs SWEEP_JOBS of them at once. A failed run is
# recorded (its exit status beside its log) and the sweep goes on. The sums taken before each
# run tell which circuit it saw, since the sources may change while the sweep runs.
$(SWEEP_OUT)/crossings/%.log:
	@mkdir -p $(@D)
	@echo "crossings: $(*D) $(subst +, ,$(*F))"
	@sha1sum $(SWEEP_SOURCES) > $(@:.log=.sums)
	@signoff sim $(CROSSINGS_CONFIG) $(subst +, --at ,$(subst -,=,$(*F))) --corner $(*D) --samples 0 -j 1 \
	    --out $(@:.log=) > $@.part 2>&1; echo $$? > $(@:.log=.rc); mv $@.part $@

# fixed-seed mismatch samples of dc_load and trip at the locked corners, then signoff's tables in doc/mismatch.md
mc: cosim gds
	rm -rf $(SWEEP_OUT)/mismatch
	mkdir -p $(SWEEP_OUT)/mismatch
	@$(call sweep_source,$(SWEEP_OUT)/mismatch,start)
	$(MAKE) --no-print-directory -j1 mc-runs
	@$(call sweep_source,$(SWEEP_OUT)/mismatch,end)
	$(PYTHON) tools/sweep_report.py mismatch --config $(MISMATCH_CONFIG) --runs $(SWEEP_OUT)/mismatch \
	    --corners $(MC_CORNERS) --names $(MC_BENCHES) --output $(MISMATCH_REPORT) \
	    --command "make mc MC_SAMPLES=$(MC_SAMPLES) MC_BENCHES='$(MC_BENCHES)' MC_CORNERS='$(MC_CORNERS)'"

# One signoff at a time, with SWEEP_JOBS samples in parallel.
mc-runs: $(MC_LOGS)

$(SWEEP_OUT)/mismatch/%.log:
	@mkdir -p $(@D)
	@echo "mismatch: $(*D) $(*F), $(MC_SAMPLES) samples"
	@sha1sum $(SWEEP_SOURCES) > $(@:.log=.sums)
	@signoff sim $(MISMATCH_CONFIG) $(*F) --corner $(*D) --samples $(MC_SAMPLES) -j $(SWEEP_JOBS) \
	    --out $(@:.log=) > $@.part 2>&1; echo $$? > $(@:.log=.rc); mv $@.part $@
