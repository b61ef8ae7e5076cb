SIGNOFF_CONFIG := signoff/lepdithersar.toml
JOBS := $(shell nproc)
CORNER ?= tt
PYTHON ?= python3

.PHONY: all rtl layout python test typical debug signoff mismatch crossings flow logic records clean

all: rtl layout

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: build/layout/dac.gds build/layout/nonoverlap.gds build/layout/sampler.gds \
  build/layout/comparator_strongarm.gds build/layout/comparator_latch.gds

cells/dac.spice: cells/dac.py
	$(PYTHON) cells/dac.py

build/layout/dac.gds: layout/dac.py layout/kit.py cells/dac.spice | python
	$(PYTHON) layout/dac.py

build/layout/nonoverlap.gds: layout/nonoverlap.py layout/kit.py cells/nonoverlap.spice | python
	$(PYTHON) layout/nonoverlap.py

build/layout/sampler.gds: layout/sampler.py layout/kit.py cells/sampler.spice | python
	$(PYTHON) layout/sampler.py

build/layout/comparator_strongarm.gds build/layout/comparator_latch.gds &: layout/comparator.py layout/kit.py cells/comparator.spice | python
	$(PYTHON) layout/comparator.py

# packages of the tests, the layout script and the plots
python: build/python.stamp

build/python.stamp:
	mkdir -p build
	$(PYTHON) -m pip install -q pytest gdstk numpy
	touch $@

test: python
	$(PYTHON) -m pytest -q tests

# one dc-code run and one extended-mode run, results in build/typical/spec
typical: all
	signoff sim $(SIGNOFF_CONFIG) dc_codes extended_step --corner $(CORNER) -j $(JOBS) --out build/typical

# one converter frame at tt with every node saved, waveforms in
# build/debug/spec/debug_frame/tt/debug_frame.raw
debug: all
	signoff sim $(SIGNOFF_CONFIG) debug_frame --corner tt --out build/debug

signoff: all
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

# comparator offset and supply ripple over fixed-seed mismatch, results in build/mismatch/spec
mismatch: all
	signoff sim studies/mismatch.toml comparator_delay supply_ripple --corner tt -j $(JOBS) --out build/mismatch

# block benches once at the crossings outside the sign-off corners, results in build/crossings/spec
crossings: layout
	signoff run crossings/crossings.toml -j $(JOBS) --out build/crossings

# stock openroad flow of the logic, results in build/flow
flow:
	$(PYTHON) flow/run.py

# logic bench and reset test on the rtl and its netlist, results in build/logic
logic:
	$(PYTHON) -m lepdithersar.logic

# the model at each corner on the extracted dac: full dnl and inl, extended transfer and
# spectra in doc/records.rst and its plots
records: all
	$(PYTHON) -m pip install -q matplotlib
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(SIGNOFF_CONFIG) model --corner $$corner --samples 0 --out build/records/$$corner || exit 1; \
	done
	$(PYTHON) -m lepdithersar.records build/records doc

clean:
	rm -rf build
