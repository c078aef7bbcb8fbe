# kalm-rail: make runs the whole circuit at typical and prints its figures; make test is CI.
ROOT := $(CURDIR)
PYTHON ?= python3
export ROOT

# Keep the default goal on all: the first rule of mk/cosim.mk would take it
.DEFAULT_GOAL := all

include mk/cosim.mk
include mk/layout.mk
include mk/sweeps.mk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test pytest signoff gmid pass_array sar flow model record

all: typical

# the whole regulator with its trim logic at tt: start-up, calibration, then the load steps
typical: cosim
	mkdir -p build/typical
	cd build/typical && ngspice -b $(ROOT)/benches/startup.sp > startup.log 2>&1 \
	    || { cat startup.log; exit 1; }
	cd build/typical && ngspice -b $(ROOT)/benches/load_step.sp > load_step.log 2>&1 \
	    || { cat load_step.log; exit 1; }
	@echo "startup (schematic, tt, 1.80 V, 27 C, no load, 100 pF):"
	@grep -E '^[a-z_0-9]+ = ' build/typical/startup.log | sed 's/^/  /'
	@echo "load_step (schematic, tt, 1.80 V, 27 C, 100 pF):"
	@grep -E '^[a-z_0-9]+ = ' build/typical/load_step.log | sed 's/^/  /'

# gm/ID tables of the kit devices at the three corners (build/gmid/)
gmid:
	$(PYTHON) tools/gmid.py --summary

# the Verilog-A model, compiled by OpenVAF (the model bench compiles its own copy in each run folder)
model: build/model/kalm_rail.osdi

build/model/kalm_rail.osdi: model/kalm_rail.va
	mkdir -p build/model
	openvaf model/kalm_rail.va -o $@

# the model's long record: 10^5 load edges at each corner (half at 100 pF, half at 500 pF) in runs of 2000
# edges, RECORD_JOBS at once a corner (ff_hot also at 1.62 V for its low-supply rows), then doc/record.md
RECORD_STEPS ?= 50000
RECORD_JOBS ?= 2
record: cosim gds model
	rm -rf build/record
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/kalm_rail.toml model --corner $$corner --at steps=$(RECORD_STEPS) --at record_only=1 \
	        --at jobs=$(RECORD_JOBS) -j 1 --out build/record/$$corner > build/record.$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/record_report.py build/record

# the trim logic's search bench and reset test in Icarus and Verilator (build/sar_bench)
sar:
	bash benches/sar_bench.sh

# the trim logic through the stock OpenROAD flow on sky130hd (build/flow)
flow:
	bash flow/run.sh

# the pass array's netlist is typed out by a script
pass_array:
	$(PYTHON) tools/gen_pass_array.py > ip/pass_array.sp

pytest: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim gds model
	@for c in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$c || exit 1; \
	    echo "signoff run $$c: wall time $$(( $$(date +%s) - start )) s"; \
	done

test: pytest signoff
	@echo "--- signoff/pending ---"
	@cat signoff/pending
