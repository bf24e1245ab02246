VENV := build/venv
SIGNOFF ?= signoff
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches' post scripts run as python3 from the sign-off, so the environment comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic python layout convert flow test check resolution plots clean

all: logic python layout

logic: build/kc_sar_cosim.so

python: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest
	touch $@

# vlnggen exits 0 even when Verilator fails, hence the test for the library
build/kc_sar_cosim.so: rtl/kc_sar_cosim.v rtl/kc_sar.sv
	mkdir -p build
	cd build && rm -f kc_sar_cosim.so && ngspice -- $(VLNGGEN) --x-initial-edge ../rtl/kc_sar_cosim.v ../rtl/kc_sar.sv
	test -f $@

layout: $(LAYOUTS)

# magic exits 0 on most script errors, hence the test for the file
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	test -f $@

convert: all
	$(SIGNOFF) sim signoff/keelcolumn.toml convert --corner tt

# kc_sar through the stock OpenROAD flow in build/flow, with its figures
flow:
	python3 benches/flow.py

test: python
	python -m pytest -q tests

check: all test
	scripts/signoff-all $(CONFIGS)

# frame bench codes at the CI corners, at each bench's CI step and four times finer (records/resolution.toml)
# signoff sim exits 1 on a missed row, so the table script judges whether every run gave its codes
RESOLUTION_BENCHES ?= convert cds
RESOLUTION_CORNERS ?= tt ss_cold
RESOLUTION_JOBS ?= 3
RESOLUTION_OUT ?= build/resolution

resolution: all
	rm -rf $(RESOLUTION_OUT)
	mkdir -p $(RESOLUTION_OUT)
	python benches/post/resolution.py runs $(RESOLUTION_BENCHES) -- $(RESOLUTION_CORNERS) > $(RESOLUTION_OUT)/runs
	xargs -P $(RESOLUTION_JOBS) -I RUN sh -c '/usr/bin/time -f "%U %S" -o $(RESOLUTION_OUT)/RUN.cpu \
	  $(SIGNOFF) sim records/resolution.toml $${0%%.*} --corner $${0#*.} --samples 0 -j 1 --out $(RESOLUTION_OUT)/RUN \
	  > $(RESOLUTION_OUT)/RUN.log 2>&1 || true' RUN < $(RESOLUTION_OUT)/runs
	python benches/post/resolution.py table $(RESOLUTION_OUT)

# the datasheet's transfer and linearity plots, from the convert and model runs of the last signoff run, and the layout pictures
PYTHON_EXE ?= /opt/eda/bin/python3

plots: python layout
	python -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	python scripts/plot_transfer.py $(foreach corner,tt ss_cold ff_hot,build/signoff/keelcolumn/spec/convert/$(corner)) doc/figures/transfer.png
	python scripts/plot_linearity.py build/signoff/keelcolumn/spec/model/tt doc/figures/linearity.png
	$(foreach cell,$(basename $(notdir $(LAYOUTS))),$(PYTHON_EXE) scripts/plot_layout.py build/layout/$(cell).gds doc/figures/$(cell)_layout.png &&) true

clean:
	rm -rf build
