# Noosig build

NGSPICE ?= ngspice

RTL := $(wildcard rtl/*.sv)
COSIM_TOP := noosig_cal_cosim

# Verilator starts every signal at 0, so a reset held low from time zero has
# no negedge and would wait for the first clock. --x-initial-edge applies it at once.
VERILATOR_FLAGS := --top-module $(COSIM_TOP) --x-initial-edge

.PHONY: all sim lint test signoff-rectifier signoff-chain clean logic-bench reset-test flow crossings level-mismatch layout model-test cases band datasheet

SIGNOFF ?= signoff
CONFIG := signoff/noosig.toml

all: build/$(COSIM_TOP).so

# vlnggen names its library after the first source ending in .v and makes a
# nameless ".so" from .sv sources, so the wrapper goes in through a .v link.
# It also exits with status 0 on errors, hence the final test.
build/$(COSIM_TOP).so: $(RTL)
	rm -rf build/$(COSIM_TOP)_obj_dir $@
	mkdir -p build
	ln -sf ../rtl/$(COSIM_TOP).sv build/$(COSIM_TOP).v
	cd build && $(NGSPICE) vlnggen -- $(VERILATOR_FLAGS) \
		$(COSIM_TOP).v $(abspath $(filter-out rtl/$(COSIM_TOP).sv,$(RTL)))
	test -f $@

# whole chain at tt: calibration, level and LOS
sim: all layout
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# Runs outside CI, recorded in doc/verification.md

CROSSINGS := ss_cold_low ff_lowv_hot_low ff_lowv_hot_high ss_hot_high ff_hot_high
CROSSING_BENCHES := gain pm_gain rect pm_rect pm_clamp a2_offset trim trim_drift offset level
JOBS ?= 4

# each block's shortest bench at the crossings of the ranges, one sample each
crossings: all layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
		xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
			--out build/signoff/crossings_$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; tail -n 4 build/crossings/$$0_$$1.log'

# the whole chain at 3 mV over 20 mismatch seeds at tt
level-mismatch: all layout
	$(SIGNOFF) sim $(CONFIG) level_mismatch --corner tt --samples 20 --out build/signoff/level_mismatch

# cases outside the specification's rows, for the datasheet
cases: all layout
	$(SIGNOFF) sim benches/cases.toml overload --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/case_overload
	$(SIGNOFF) sim benches/cases.toml no_clock --corner tt --samples 0 --out build/signoff/case_no_clock
	$(SIGNOFF) sim benches/cases.toml los_ramp --corner tt,ss_cold,ff_hot --samples 3 --out build/signoff/case_los_ramp
	$(SIGNOFF) sim benches/cases.toml bias --corner tt,ss_cold,ff_hot --at ibias_ua=0.01 --out build/signoff/case_bias
	$(SIGNOFF) sim benches/cases.toml thresholds --corner tt,ss_cold,ff_hot --at deassert_mv=3,20 --out build/signoff/case_thresholds
	$(SIGNOFF) sim benches/cases.toml agc_amp_ramp --corner tt,ss_cold,ff_hot --out build/signoff/case_agc_amp_ramp

# level at 50 and 500 kHz, 3 and 10 mV, at every corner
band: all layout
	$(SIGNOFF) sim benches/cases.toml band --corner tt,ss_cold,ff_hot --out build/signoff/case_band

# datasheet plots from the last `make test` and the model's parameters of that run
datasheet:
	python3 doc/plots.py

# project checks, then the sign-off of every configuration
lint:
	verilator --lint-only -Wall --top-module noosig_cal rtl/noosig_cal.sv
	verilator --lint-only -Wall --top-module $(COSIM_TOP) $(RTL)

test: all lint model-test layout
	$(MAKE) --no-print-directory -j2 signoff-rectifier signoff-chain

# The drawn rectifier's run is short, so it shares the cores with the whole chain's run. Its
# report is held back and printed whole when it ends, and the chain's verdict comes last.
signoff-rectifier:
	@mkdir -p build; status=0; $(SIGNOFF) run signoff/rectifier.toml > build/signoff-rectifier.log 2>&1 || status=$$?; \
	cat build/signoff-rectifier.log; exit $$status

signoff-chain:
	$(SIGNOFF) run $(CONFIG)

# Logic benches, each printing one figure

LOGIC_BENCH := tb_noosig_cal
RESET_BENCH := tb_noosig_cal_reset

build/logic/$(LOGIC_BENCH): rtl/noosig_cal.sv tests/logic/$(LOGIC_BENCH).sv
	rm -rf build/logic
	mkdir -p build/logic
	verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 --Mdir build/logic \
		--top-module $(LOGIC_BENCH) -o $(LOGIC_BENCH) $^ \
		> build/logic/build.log 2>&1 || { cat build/logic/build.log; exit 1; }

# Verilator prints a notice of the finish after the figure, so the log goes out without it.
logic-bench: build/logic/$(LOGIC_BENCH)
	build/logic/$(LOGIC_BENCH) +verilator+quiet > build/logic/run.log 2>&1 || { cat build/logic/run.log; exit 1; }
	grep -v 'Verilog \$$finish' build/logic/run.log
	grep -q '^failures = [0-9]' build/logic/run.log

reset-test:
	rm -rf build/reset
	mkdir -p build/reset
	iverilog -g2012 -s $(RESET_BENCH) -o build/reset/$(RESET_BENCH).vvp \
		rtl/noosig_cal.sv tests/reset/$(RESET_BENCH).sv
	vvp -n build/reset/$(RESET_BENCH).vvp > build/reset/run.log 2>&1 || { cat build/reset/run.log; exit 1; }
	cat build/reset/run.log
	grep -q '^unknown_outputs = [0-9]' build/reset/run.log

# Calibration logic through the stock OpenROAD flow, routed in build/flow
flow:
	flow/run.sh

clean:
	rm -rf build spec

# Rectifier core: GDS into build/layout, the plot into doc (phony, since layout/ is a folder)
layout:
	python3 layout/rectifier.py

# Model and level-extraction tests
model-test:
	python3 -m pytest -q tests
