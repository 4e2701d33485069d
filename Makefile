# lamsearch-cam build and test

SCENARIOS := $(basename $(notdir $(wildcard tests/cases/*.txt)))
BENCH_VVP := $(foreach s,$(SCENARIOS),build/$(s)/macro_bench.vvp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
IVERILOG ?= iverilog -g2012
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: run all layout layout-png test check-generated test-ctrl lockstep test-bench test-macro test-model test-tools signoff pending clean crossings inflight flow gates

# Main job: build, then the search bench at tt on the extracted array
run: all
	signoff sim signoff/lamsearch.toml search --corner tt --out build/main

all: $(BENCH_VVP) check-generated layout

# Drawn core, and the column load that the row benches take from its extraction
layout: build/layout/cam_array.gds build/col_load.inc

build/layout/cam_array.gds: layout/cam_array.py
	$(KLAYOUT_PYTHON) layout/cam_array.py --out $@

# Pictures of the drawn cell and array for doc/
layout-png: build/layout/cam_array.gds
	$(KLAYOUT_PYTHON) tools/layout_png.py $< cam_cell --out doc/cam_cell.png --width 420 --height 570
	$(KLAYOUT_PYTHON) tools/layout_png.py $< cam_array --out doc/cam_array.png --width 700 --height 640

build/col_load.inc: build/layout/cam_array.gds tools/col_load.py signoff/cam_array.toml
	signoff extract signoff/cam_array.toml cam_row cam_array
	python3 tools/col_load.py build/extracted/cam_array.spice build/extracted/cam_row.spice --out $@

# Stimulus, scoreboard and controller for d_cosim, one build a scenario
build/%/scenario.svh build/%/preset.ic: tests/cases/%.txt tools/scenario.py
	python3 tools/scenario.py $< --out build/$*

BENCH_SOURCES := benches/macro_bench.sv benches/cam_bench.sv benches/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

build/%/macro_bench.vvp: $(BENCH_SOURCES) build/%/scenario.svh
	$(IVERILOG) -I build/$* -o $@ $(BENCH_SOURCES)

# Committed netlists must be what their generators write
check-generated:
	@mkdir -p build
	python3 tools/gen_core.py build/cam_core.spice
	cmp build/cam_core.spice spice/cam_core.spice
	python3 tools/gen_fixture.py build/macro.inc build/asleep.inc
	cmp build/macro.inc benches/macro.inc
	cmp build/asleep.inc benches/asleep.inc
	python3 tools/model_traces.py build/model_traces
	diff -r build/model_traces tests/cases/model

test: all test-ctrl test-bench test-macro test-model test-tools signoff pending

test-ctrl:
	bash tests/ctrl/run.sh

# The controller against the one it replaced over 1.2 million edges (also the signoff bench lockstep)
lockstep:
	bash tests/lockstep/run.sh

test-bench:
	bash tests/bench/run.sh

test-macro:
	bash tests/macro/run.sh

# Measurement code of the real-number model on known traces
test-model:
	bash tests/model/run.sh

# Tests of the scripts that read simulation results
test-tools:
	python3 tests/crossings/test_crossings.py
	python3 tests/mismatch/test_record.py
	python3 tests/results/test_results_table.py

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Mismatch margins of the block benches: their rows with samples, run with 200 fixed-seed
# samples at the rows' corners and recorded in doc/. signoff sim's exit status is not used,
# because a sample beyond its limit is recorded; a sample that gave no value is listed on the
# page and fails the record. Benches in MISMATCH_KEEP are not rerun: their rows are carried
# from the committed page, which names the commit they come from.
MISMATCH_CONFIG := signoff/lamsearch.toml
MISMATCH_BENCHES ?= sl_en row_logic detff_setup
MISMATCH_KEEP ?=
MISMATCH_SAMPLES ?= 200
MISMATCH_JOBS ?= 2
MISMATCH_RUN := $(filter-out $(MISMATCH_KEEP),$(MISMATCH_BENCHES))
MISMATCH_PAGE := doc/mismatch_$(MISMATCH_SAMPLES).rst

.PHONY: mismatch
mismatch:
	python3 tools/mismatch_record.py --config $(MISMATCH_CONFIG) --samples $(MISMATCH_SAMPLES) --plan $(MISMATCH_BENCHES)
	@mkdir -p build/signoff
	@for bench in $(MISMATCH_RUN); do \
	  out=build/signoff/mismatch_$$bench; rm -rf $$out; \
	  echo "signoff sim $$bench, $(MISMATCH_SAMPLES) samples, into $$out"; \
	  signoff sim $(MISMATCH_CONFIG) $$bench --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $$out 2>&1 \
	    | tee $$out.log; \
	done
	python3 tools/mismatch_record.py --config $(MISMATCH_CONFIG) --samples $(MISMATCH_SAMPLES) \
	  $(if $(MISMATCH_KEEP),--keep $(MISMATCH_PAGE) $(foreach bench,$(MISMATCH_KEEP),--kept $(bench))) \
	  --out $(MISMATCH_PAGE) $(foreach bench,$(MISMATCH_RUN),$(bench)=build/signoff/mismatch_$(bench))

# Block benches at the crossings of the specification's ranges, tabled in doc/crossings.rst
CROSSING_JOBS ?= 4

crossings: all
	python3 tools/crossings.py --jobs $(CROSSING_JOBS)

# The controller through the stock OpenROAD flow, the rail capacitance and leakage of its routed
# cells (the load of the whole-macro fixtures), and its routed netlist in the controller test
flow:
	sh flow/run.sh build/flow
	python3 flow/rail_cap.py build/flow

gates: flow
	sh flow/gate_sim.sh

# Clock stopped with a search in flight: the study deck at ff_hot, fs_hot and tt. The study
# configuration is signoff/lamsearch.toml with the deck as one more bench.
INFLIGHT_CONFIG := build/study/inflight.toml

inflight:
	@mkdir -p build/study
	cp signoff/lamsearch.toml $(INFLIGHT_CONFIG)
	printf '\n[[bench]]\nname = "inflight_stop"\ndeck = "benches/study/inflight_stop.sp"\nminutes = 60\n' >> $(INFLIGHT_CONFIG)
	signoff sim $(INFLIGHT_CONFIG) inflight_stop --corner ff_hot --at hold=1e-5 --out build/study/inflight_ff; fast=$$?; \
	signoff sim $(INFLIGHT_CONFIG) inflight_stop --corner fs_hot,tt --at hold=1e-3 -j 2 --out build/study/inflight_slow; slow=$$?; \
	test $$fast -eq 0 && test $$slow -eq 0

# Datasheet curves: supply power against search rate at tt and sleep current against temperature
# at ff, plotted in doc/ from the runs under build/study/datasheet
DATASHEET_JOBS ?= 3

.PHONY: datasheet-curves
datasheet-curves: all
	python3 tools/datasheet_plots.py --jobs $(DATASHEET_JOBS)
