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
	$(SIM) decision --corner tt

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
	for corner in tt ss_cold ff_hot; do $(SIM) bias --corner $$corner --at temp=-40,27,85; done
	for corner in tt ss_cold ff_hot; do $(SIM) comparator --corner $$corner; done
	for corner in tt ss_cold ff_hot; do $(SIM) phases --corner $$corner --at mchips=64,128; done
	$(SIM) decision --corner tt --at bridge_delay=50p
	$(SIM) linearity --corner tt --at periods=2

clean:
	rm -rf build
