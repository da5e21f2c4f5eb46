PYTHON ?= python3
CONFIG := signoff/norcel.toml
SIM := signoff sim $(CONFIG)

.PHONY: all rtl offsets sim test pytest signoff pending records clean

all: rtl

# LOGIC
rtl: build/stimulus.vvp

build/stimulus.vvp: rtl/sequencer.sv bench/pattern.sv bench/stimulus.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# MODEL
offsets:
	$(PYTHON) model/window.py --write bench/offsets.inc

# BENCHES
sim: rtl
	$(SIM) decision --corner tt --at stimulus=1,2,3,4,5 --at mchips=64 --samples 0

# CHECKS
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDS
# Runs too long for CI, kept in doc/ with their results.
records: rtl
	$(SIM) bias --corner tt,ss_cold,ff_hot --at temp=-40,27,85
	$(SIM) comparator --corner tt,ss_cold,ff_hot
	$(SIM) phases --corner tt,ss_cold,ff_hot --at mchips=64,128
	$(SIM) decision --corner tt --at stimulus=1 --at bridge_delay=0.3n,50p --at mchips=64 --samples 0
	$(SIM) linearity --corner tt --at amplitude_2=0.02
	$(SIM) linearity --corner tt,ss_cold,ff_hot

clean:
	rm -rf build
