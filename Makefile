# bukit-clock build and checks

SHELL := /bin/bash
IVERILOG := /usr/local/bin/iverilog
VVP := /usr/local/bin/vvp
NGSPICE := ngspice
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk

RTL := rtl/freq_counter.sv
COSIM := build/cosim/freq_counter_cosim.so

.PHONY: all main test cosim test-logic logic-reset logic-bench

# Build everything that the benches load
all: cosim layout

# Run the whole circuit at typical: count scanned against the waveform
main: cosim layout
	signoff sim signoff/bukit_clock.toml count --corner tt

# Run the measurement tests and the logic tests
test: cosim
	python3 -m pytest -q tests
	$(MAKE) test-logic

# Build the Verilator model for d_cosim
cosim: $(COSIM)

# vlnggen names the library after the first .v file and exits 0 on failure,
# so the build starts clean and checks for the library itself.
$(COSIM): rtl/freq_counter_cosim.v $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) vlnggen ../../rtl/freq_counter_cosim.v ../../$(RTL) > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }
	@echo "built $@"

# Run the reset test and the self-checking bench in Icarus, and fail on any failure
test-logic: logic-reset logic-bench
	@grep -qx 'failures = 0' build/logic/bench.log || { echo "the logic bench reported failures"; exit 1; }

logic-reset:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/reset.vvp tests/logic/freq_counter_reset_tb.sv $(RTL)
	$(VVP) -n build/logic/reset.vvp

logic-bench:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/bench.vvp tests/logic/freq_counter_tb.sv $(RTL) \
	  model/bukit_clock_model.sv
	set -o pipefail; $(VVP) -n build/logic/bench.vvp | tee build/logic/bench.log

# Run the short benches once at the crossings of the specification's ranges
# Each run gets its own --out folder, because runs of one bench at two corners
# would share the default folder. Every run takes -j 1, so that xargs holds the
# machine to two simulations at once, and --samples 0, so that each is one run.
.PHONY: crossings
crossings: BENCHES := tuning startup divider duty
crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	python3 -m bukit.crossings jobs $(BENCHES) | xargs -P 2 -L 1 sh -c '\
	  echo "running $$1 at $$0"; \
	  /usr/bin/time -f "%U %S %e" -o build/crossings/$$0.$$1.time \
	    signoff sim benches/crossings.toml $$1 --corner $$0 -j 1 --samples 0 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1; \
	  echo $$? > build/crossings/$$0.$$1.rc; \
	  echo "$$1 at $$0 exited with $$(cat build/crossings/$$0.$$1.rc)"'
	python3 -m bukit.crossings table $(BENCHES)

# Draw the core layout
.PHONY: layout layout-picture
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/vco_core.py build/layout/vco_core.gds

# Render the committed picture of the layout
layout-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/vco_core.gds doc/vco_core_layout.png $(PDK_ROOT)

# Place and route the test logic and time it at the slow and fast corners
.PHONY: flow
flow:
	python3 flow/run.py

# Draw the datasheet's curves from the run folders of a full sign-off run
# RUNS is the spec folder of that run and LABEL names the run on each figure.
.PHONY: plots
RUNS ?= build/signoff/bukit_clock/spec
plots:
	@test -n "$(LABEL)" || { echo "set LABEL to the run that made the figures"; exit 1; }
	python3 -m bukit.plots $(RUNS) doc --label "$(LABEL)"

# Draw the supply-ripple figure from ripple runs before the compensation and from a sign-off run
# BEFORE is a glob of the ripple command logs before the compensation, RUNS the
# spec folder of a full sign-off run, and LABEL names the runs on the figure.
.PHONY: ripple-plot
ripple-plot:
	@test -n "$(LABEL)" || { echo "set LABEL to the runs that made the figure"; exit 1; }
	@test -n "$(BEFORE)" || { echo "set BEFORE to a glob of ripple command logs before the compensation"; exit 1; }
	python3 -m bukit.ripple_plot doc/ripple.png --label "$(LABEL)" \
	  --curve "before the compensation" tie_ "$(BEFORE)" \
	  --curve "ring at fixed VSG" ring_clk_tie_ "$(RUNS)/pushing_terms/*/command.log" \
	  --curve "with the compensation" tie_ "$(RUNS)/ripple/*/command.log"
