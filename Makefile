PYTHON ?= python3
SIGNOFF ?= signoff
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic convert test check clean

all: logic

logic: build/kc_sar_cosim.so

# vlnggen exits 0 even when Verilator fails, hence the test for the library
build/kc_sar_cosim.so: rtl/kc_sar_cosim.v rtl/kc_sar.sv
	mkdir -p build
	cd build && rm -f kc_sar_cosim.so && ngspice -- $(VLNGGEN) --x-initial-edge ../rtl/kc_sar_cosim.v ../rtl/kc_sar.sv
	test -f $@

convert: logic
	$(SIGNOFF) sim signoff/keelcolumn.toml convert --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: logic test
	scripts/signoff-all $(CONFIGS)

clean:
	rm -rf build
