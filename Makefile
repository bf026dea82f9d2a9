# saat: build, simulate and sign off
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
# benches call python3, so the project's environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZING := $(wildcard sizing/size_*.py)

.PHONY: all venv gmid sizes ctrl synth sim test pytest signoff pending duty45 leakage powerup cputime clean

all: venv gmid sizes ctrl synth

# Python environment
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# gm/ID tables and sizes
gmid: $(BUILD)/gmid/nfet_01v8.npz

$(BUILD)/gmid/nfet_01v8.npz: sizing/gmid.py $(VENV)/ready
	$(PYTHON) sizing/gmid.py

sizes: gmid
	@mkdir -p $(BUILD)/sizing
	@for script in $(SIZING); do \
	  name=$$(basename $$script .py); \
	  $(PYTHON) $$script > $(BUILD)/sizing/$$name.txt || exit 1; \
	  echo "$$script -> $(BUILD)/sizing/$$name.txt"; \
	done

# controller for d_cosim, and as kit cells
ctrl: $(BUILD)/ctrl/saat_ctrl_cosim.so

$(BUILD)/ctrl/saat_ctrl_cosim.so: rtl/saat_ctrl.sv rtl/saat_ctrl_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

synth: $(BUILD)/ctrl/saat_ctrl.spice

$(BUILD)/ctrl/saat_ctrl.spice: rtl/saat_ctrl.sv rtl/synth.sh rtl/spice_netlist.py
	bash rtl/synth.sh

# one conversion at typical
sim: all
	signoff sim signoff/saat.toml loop64 --corner tt

# tests and sign-off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "--- signoff/pending: open items ---"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || true

# recorded runs, outside CI
duty45: all
	signoff sim signoff/saat.toml fe_slope --corner tt --at duty=0.45 | tee $(BUILD)/duty45.log

leakage: all
	signoff sim signoff/saat.toml fe_leak --corner fast | tee $(BUILD)/leakage.log

powerup: all
	signoff sim signoff/saat.toml powerup --corner slow | tee $(BUILD)/powerup.log

clean:
	rm -rf $(BUILD)
