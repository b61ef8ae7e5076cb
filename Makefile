SIGNOFF_CONFIG := signoff/lepdithersar.toml
CORNER ?= tt

.PHONY: all rtl test typical signoff clean

all: rtl

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test:
	python3 -m pytest -q tests

typical: rtl
	signoff sim $(SIGNOFF_CONFIG) dc_codes --corner $(CORNER)
	signoff sim $(SIGNOFF_CONFIG) extended_step --corner $(CORNER)

signoff: rtl
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
