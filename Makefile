# hemlock-pixel

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM := signoff sim signoff/hemlock.toml

.PHONY: all build test eye plots signoff clean

all: build

# Set up Python packages once
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Build what the benches read
build: $(VENV)/ready build/eye/prbs7.inc build/wake_sequencer.vvp

build/eye/prbs7.inc: hemlock/prbs.py | $(VENV)/ready
	$(PYTHON) -m hemlock.prbs --out $@

build/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Run the tests of the measurement code
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Run the main job: the eye at tt, with its plot
eye: build
	$(SIM) eye --corner tt --samples 0
	$(PYTHON) -m hemlock.plot eye doc/eye_tt.png build/signoff/hemlock.sim.eye/spec/eye/tt/eye.raw \
		--title "OUT at 250 Mb/s, PRBS7, 10 uA, tt (signoff sim eye --corner tt)"

# Plot the transimpedance at every corner
plots: build
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do $(SIM) ac --corner $$corner --samples 0 || exit 1; done
	$(PYTHON) -m hemlock.plot ac doc/transimpedance.png \
		$(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,$(corner)=build/signoff/hemlock.sim.ac/spec/ac/$(corner)/ac.raw) \
		--title "Transimpedance, 0.5 pF photodiode (signoff sim ac, schematic)"

# Run the whole sign-off
signoff: build
	signoff run signoff/hemlock.toml

clean:
	rm -rf build
