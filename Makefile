# lamsearch-cam build and test

SCENARIOS := $(basename $(notdir $(wildcard tests/cases/*.txt)))
BENCH_VVP := $(foreach s,$(SCENARIOS),build/$(s)/macro_bench.vvp)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
IVERILOG ?= iverilog -g2012

.PHONY: all test check-generated test-ctrl test-bench test-macro signoff pending clean

all: $(BENCH_VVP) check-generated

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
	python3 tools/gen_fixture.py build/macro.inc
	cmp build/macro.inc benches/macro.inc

test: all test-ctrl test-bench test-macro signoff pending

test-ctrl:
	bash tests/ctrl/run.sh

test-bench:
	bash tests/bench/run.sh

test-macro:
	bash tests/macro/run.sh

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
