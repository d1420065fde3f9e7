# bukit-clock build and checks

IVERILOG := /usr/local/bin/iverilog
VVP := /usr/local/bin/vvp
NGSPICE := ngspice

RTL := rtl/freq_counter.sv
COSIM := build/cosim/freq_counter_cosim.so

.PHONY: all main test cosim test-logic logic-reset logic-bench

# Build everything that the benches load
all: cosim

# Run the whole circuit at typical: count scanned against the waveform
main: cosim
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

# Run the reset test and the self-checking bench in Icarus
test-logic: logic-reset logic-bench

logic-reset:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/reset.vvp tests/logic/freq_counter_reset_tb.sv $(RTL)
	$(VVP) -n build/logic/reset.vvp

logic-bench:
	mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -o build/logic/bench.vvp tests/logic/freq_counter_tb.sv $(RTL)
	$(VVP) -n build/logic/bench.vvp
