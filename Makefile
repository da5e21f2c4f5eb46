PYTHON ?= python3
CONFIG := signoff/norcel.toml
SIM := signoff sim $(CONFIG)

.PHONY: all rtl offsets sequence model-records plots logic flow sim test pytest signoff pending records clean layout layout-plot

all: rtl

# LOGIC
rtl: build/stimulus.vvp

build/stimulus.vvp: rtl/sequencer.sv bench/pattern.sv bench/stimulus.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# MODEL
# The decision bench's offsets come from the model at tt, whose parameters
# model-records stores in model/tt_parameters.json.
offsets:
	$(PYTHON) model/offsets.py --write bench/offsets.inc

sequence:
	$(PYTHON) model/sequence.py --write tests/cases/sequence.txt

# Every code offset, every Gold code and linearity to 150 mV from the model
# at each corner, kept in doc/records/, and the parameters at tt.
model-records: rtl layout
	$(SIM) model --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/model-records -j 3
	$(PYTHON) model/records.py build/signoff/model-records/spec/model doc/records
	$(PYTHON) model/offsets.py --record build/signoff/model-records/spec/model/tt/model/parameters.json

# The model against the whole circuit at zero input and the three offsets of
# bench/offsets.inc, at each corner; the table goes into doc/model.rst.
MODEL_CHECK := build/signoff/model-check
MODEL_CHECK_CORNERS := tt,ss_cold,ff_hot

.PHONY: model-check

model-check: rtl layout
	$(SIM) decision --corner $(MODEL_CHECK_CORNERS) --at stimulus=3 --at amplitude=0 --at mchips=64 --samples 0 -j 2 --out $(MODEL_CHECK)/zero
	$(SIM) decision --corner $(MODEL_CHECK_CORNERS) --at stimulus=3,4,5 --at mchips=64 --samples 0 -j 2 --out $(MODEL_CHECK)/offsets
	$(SIM) model --corner $(MODEL_CHECK_CORNERS) --samples 0 -j 2 --out $(MODEL_CHECK)/model
	$(PYTHON) model/check.py --decision $(MODEL_CHECK)/zero/spec/decision $(MODEL_CHECK)/offsets/spec/decision --model $(MODEL_CHECK)/model/spec/model --write doc/model.rst

# PLOTS
# The start-up bench needs build/layout/core.gds, so layout comes first.
plots: layout
	$(SIM) startup --corner tt --out build/plots/startup
	$(PYTHON) doc/plots.py

# LOGIC AND FLOW
logic:
	$(PYTHON) bench/logic.py

flow:
	$(PYTHON) flow/flow.py

# LAYOUT
layout:
	$(PYTHON_EXE) layout/core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# BENCHES
sim: rtl
	$(SIM) decision --corner tt --at stimulus=1,2,3,4,5 --at mchips=64 --samples 0

# CHECKS
test: rtl layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/core.toml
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
	$(SIM) threshold --corner tt,ss_cold,ff_hot
	$(SIM) followers --corner tt,ss_cold,ff_hot
	$(SIM) decision --corner tt --at stimulus=1 --at bridge_delay=0.3n,50p --at mchips=64 --samples 0
	$(SIM) linearity --corner tt --at amplitude_2=0.02
	$(SIM) linearity --corner tt,ss_cold,ff_hot

clean:
	rm -rf build

# CROSSINGS AND MARGINS
# Hand runs outside CI, recorded in doc/crossings.rst and doc/margins.rst.
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ff_cold_high,ss_hot_low,sf_cold,sf_hot,fs_cold,fs_hot
MISMATCH_CORNERS := tt,ss_cold,ff_hot

.PHONY: crossings margins

crossings:
	signoff sim bench/crossings.toml bias --corner $(CROSSINGS) -j 2
	signoff sim bench/crossings.toml startup --corner $(CROSSINGS) -j 2
	signoff sim bench/crossings.toml comparator --corner $(CROSSINGS) -j 2
	signoff sim bench/crossings.toml phases --corner $(CROSSINGS) -j 2

margins:
	signoff sim bench/margins.toml offset --corner $(MISMATCH_CORNERS) --samples 30 -j 2
	signoff sim bench/margins.toml followers --corner $(MISMATCH_CORNERS) --samples 30 -j 2
	signoff sim bench/margins.toml bias --corner $(MISMATCH_CORNERS) --samples 30 -j 2
	$(PYTHON) bench/margins.py build/signoff

# 128 MCHIP/S RECORDS
# The whole circuit on the extracted core at 128 Mchip/s, by hand outside
# CI, recorded in doc/phases.rst. bench/hot_low.toml holds the slow and hot
# corners at low supply, which the locked file does not.
.PHONY: records-128

records-128: rtl layout
	mkdir -p build/records-128
	signoff sim $(CONFIG) decision --corner ss_cold,ff_hot --at stimulus=1,2,3,4,5 --at mchips=128 --samples 0 -j 3 --out build/records-128/corners > build/records-128/corners.txt
	signoff sim bench/hot_low.toml decision --corner ss_hot_low,sf_hot,fs_hot --at stimulus=1,2,3,4,5 --at mchips=128 --samples 0 -j 3 --out build/records-128/hot_low > build/records-128/hot_low.txt
	cat build/records-128/corners.txt build/records-128/hot_low.txt

# COMPARATOR RECORDS
# Comparator A cut from the extracted core at every corner and crossing and
# over 30 samples at each corner, and both latches' power-up state, kept in
# doc/records/ and quoted in doc/comparator.rst. Hand runs outside CI.
.PHONY: comparator-records

COMPARATOR := signoff sim bench/comparator.toml
COMPARATOR_OUT := build/signoff/comparator-records

comparator-records: layout
	$(COMPARATOR) comparator --corner tt,ss_cold,ff_hot,$(CROSSINGS) --samples 0 -j 2 --out $(COMPARATOR_OUT)/corners
	$(COMPARATOR) comparator --corner $(MISMATCH_CORNERS) --samples 30 -j 2 --out $(COMPARATOR_OUT)/mismatch
	$(COMPARATOR) powerup --corner tt,ss_cold,ff_hot,$(CROSSINGS) --at ramp=1n,10u --at follow=0,1 --samples 0 -j 2 --out $(COMPARATOR_OUT)/powerup
	$(COMPARATOR) powerup --corner $(MISMATCH_CORNERS) --at ramp=1n,10u --at follow=0,1 --samples 30 -j 2 --out $(COMPARATOR_OUT)/powerup-mismatch
	$(PYTHON) bench/comparator_records.py --comparator $(COMPARATOR_OUT)/corners $(COMPARATOR_OUT)/mismatch --write doc/records/comparator.csv
	$(PYTHON) bench/comparator_records.py --powerup $(COMPARATOR_OUT)/powerup $(COMPARATOR_OUT)/powerup-mismatch --write doc/records/comparator_powerup.csv
