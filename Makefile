# Noosig build

NGSPICE ?= ngspice

RTL := $(wildcard rtl/*.sv)
COSIM_TOP := noosig_cal_cosim

# Verilator starts every signal at 0, so a reset held low from time zero has
# no negedge and would wait for the first clock. --x-initial-edge applies it at once.
VERILATOR_FLAGS := --top-module $(COSIM_TOP) --x-initial-edge

.PHONY: all sim lint test clean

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
sim: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# project checks, then the sign-off of every configuration
lint:
	verilator --lint-only -Wall --top-module noosig_cal rtl/noosig_cal.sv
	verilator --lint-only -Wall --top-module $(COSIM_TOP) $(RTL)

test: all lint
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
