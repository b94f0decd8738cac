# cicldoripple: digital LDO hard macro, IHP SG13G2.
#   make typ      the whole regulator at the typical corner (load step 1.0 -> 1.2 mA)
#   make test     everything CI runs: the builds, the project's own tests and `signoff run` on
#                 each configuration (the regulator's, then each drawn cell's)
#   make corners  the same run as `make typ` at the slow and fast corners
#   make mismatch the same run as `make typ` with fixed-seed mismatch (5 samples)
#   make layout   draws the comparator and the feed-forward branch with Magic (build/layout/)
#   make lvs      DRC, LVS, extraction and the extracted netlist's rows of each drawn cell
#   make bench-lib the regulator benches' step bound across latch flips (benches/latch_step.va)
#   make model    the loop model (model/ldo_loop.sv around the controller's RTL), built by Verilator
#   make keeper-study  the model runs that chose the keeper (doc/design-notes.md)
#   make flow     the controller through the kit's stock OpenROAD flow, and its power (build/flow/)
#   make plots    the datasheet's waveform plots (doc/*.png) from reg, step and startup at tt
# Results: build/signoff/cicldoripple*/ (spec/table.md, spec/values.csv, each run's deck and log).

SIGNOFF ?= signoff
CONFIG  := signoff/cicldoripple.toml
PYTHON  ?= python3
JOBS    ?= 8

.PHONY: all typ test corners mismatch unit-tests signoff clean layout lvs model keeper-study plots

all: rtl

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/bench.mk

# what the regulator benches load: the controller's library, both drawn cells, the step bound
BENCH_DEPS := rtl layout bench-lib

typ: $(BENCH_DEPS)
	$(SIGNOFF) sim $(CONFIG) step --corner tt -j 1

corners: $(BENCH_DEPS)
	$(SIGNOFF) sim $(CONFIG) step --corner ss_hot,ff_cold -j 2

mismatch: $(BENCH_DEPS)
	$(SIGNOFF) sim $(CONFIG) step --corner tt --samples 5 -j 5

unit-tests:
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -t .

signoff: $(BENCH_DEPS) model
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: rtl unit-tests signoff lvs

# the three runs behind the datasheet's waveforms, then tools/plots.py
SIM_DIR := build/signoff/cicldoripple.sim
plots: $(BENCH_DEPS)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim $(CONFIG) reg --corner tt --at iload=1m & r=$$!; \
	$(SIGNOFF) sim $(CONFIG) step --corner tt & s=$$!; \
	$(SIGNOFF) sim $(CONFIG) startup --corner tt & u=$$!; \
	wait $$r && wait $$s && wait $$u
	$(PYTHON) tools/plots.py $(SIM_DIR).reg/spec/reg/tt_iload_1m $(SIM_DIR).step/spec/step/tt \
	    $(SIM_DIR).startup/spec/startup/tt doc

clean:
	rm -rf build
