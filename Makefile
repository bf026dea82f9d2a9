# saat: build, simulate and sign off
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
# benches call python3, so the project's environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZING := $(wildcard sizing/size_*.py)

.PHONY: all venv gmid sizes ctrl synth model linear gds plots datasheet sim test pytest signoff pending duty45 leakage powerup sum1-cm cal-drift crossings cputime clean

all: venv gmid sizes ctrl synth model gds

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

$(BUILD)/ctrl/saat_ctrl_cosim.so: rtl/saat_ctrl.sv rtl/saat_linear.svh rtl/saat_ctrl_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# the real-number model around the controller, one Verilator binary that runs scripts of steps
model: $(BUILD)/model/model_tb

$(BUILD)/model/model_tb: rtl/saat_ctrl.sv $(wildcard rtl/*.svh) model/saat_model.sv model/model_tb.sv
	@mkdir -p $(BUILD)/model
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb -Irtl \
	  rtl/saat_ctrl.sv model/saat_model.sv model/model_tb.sv --Mdir $(BUILD)/model/obj -o ../model_tb

# the controller's bench around the model; the ctrl_bench command remakes it when a source has changed
ctrl-bench: $(BUILD)/ctrl_bench/ctrl_bench

$(BUILD)/ctrl_bench/ctrl_bench: rtl/saat_ctrl.sv $(wildcard rtl/*.svh) model/saat_model.sv tests/ctrl/ctrl_bench.sv
	@mkdir -p $(BUILD)/ctrl_bench
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module ctrl_bench -Irtl \
	  rtl/saat_ctrl.sv model/saat_model.sv tests/ctrl/ctrl_bench.sv --Mdir $(BUILD)/ctrl_bench/obj -o ../ctrl_bench

synth: $(BUILD)/ctrl/saat_ctrl.spice

$(BUILD)/ctrl/saat_ctrl.spice: rtl/saat_ctrl.sv rtl/saat_linear.svh rtl/synth.sh rtl/spice_netlist.py
	bash rtl/synth.sh

# the controller through the stock OpenROAD flow, as the bench ctrl_flow runs it
.PHONY: flow
flow: venv
	$(PYTHON) -m saat.flow

# layouts: each drawn cell is one gdstk script, and the core places the other three
LAYOUTS := saat_fe saat_ota saat_sc1 saat_core
gds: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/devices.py $(VENV)/ready
	@mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $@

$(BUILD)/gds/saat_core.gds: $(BUILD)/gds/saat_fe.gds $(BUILD)/gds/saat_ota.gds $(BUILD)/gds/saat_sc1.gds

# the committed layout plots in doc/, drawn from the GDS by KLayout's Python module
plots: gds
	@for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot.py $(BUILD)/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

# the datasheet's tables and figures from a sign-off run of saat.toml, whose commit and date are RUN in doc/datasheet.py
DATASHEET_RUN ?= $(BUILD)/signoff/saat
datasheet: venv
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN)

# One conversion at typical. The model that model_agree compares with comes later, so signoff sim
# misses that row and the target succeeds on loop_typ, the conversion's own row.
SIM_LOG := $(BUILD)/signoff/saat.sim.loop64/spec/loop64/tt/loop64.log
sim: all
	@echo "loop64 at typical: the start-up wait and 64 normal cycles of the whole modulator in"
	@echo "transistors, about 25 minutes of one core, with a front-end run beside it."
	@$(PYTHON) -m saat.progress $(SIM_LOG) -- signoff sim signoff/saat.toml loop64 --corner tt \
	  | tee $(BUILD)/sim.log; true
	@grep -q '^row loop_typ, met' $(BUILD)/sim.log

# tests and sign-off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, and their reports follow in turn
signoff:
	@mkdir -p $(BUILD)/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > $(BUILD)/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; cat $(BUILD)/logs/signoff_$$name.log; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "--- signoff/pending: open items ---"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || true

# the controller's map to C, fitted to the model at typical; rewrites rtl/saat_linear.svh
linear: all
	signoff sim signoff/saat.toml model_fit --corner tt --out $(BUILD)/signoff/linear | tee $(BUILD)/linear.log

# recorded runs, outside CI
duty45: all
	signoff sim signoff/saat.toml fe_slope --corner tt --at duty=0.45 | tee $(BUILD)/duty45.log

leakage: all
	signoff sim signoff/saat.toml fe_leak --corner fast | tee $(BUILD)/leakage.log

powerup: all
	signoff sim signoff/saat.toml powerup --corner slow | tee $(BUILD)/powerup.log

sum1-cm: all
	bash rtl/build_cosim.sh 120
	signoff sim signoff/saat.toml sum1_cm --corner fast | tee $(BUILD)/sum1_cm.log

# calibration residue of a sign-off run with averaged readings, and with a drift correction emulated
cal-drift: model
	$(PYTHON) model/cal_drift.py $(DATASHEET_RUN) | tee $(BUILD)/cal_drift.log

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := slow_hv fast_lv slow_lowrc fast_highrc
CROSSING_BENCHES := fe_slope ota1_ac ota2_ac int1_settle bias_start cmp
crossings: $(CROSSINGS:%=crossing-%)

crossing-%: all
	@mkdir -p $(BUILD)/crossings
	signoff sim signoff/crossings/saat.toml $(CROSSING_BENCHES) --corner $* --samples 0 \
	  --out $(BUILD)/signoff/crossing-$* | tee $(BUILD)/crossings/$*.log

# CPU seconds that the command benches of the last sign-off runs printed
cputime:
	$(PYTHON) -m saat.cputime $(BUILD)/signoff

clean:
	rm -rf $(BUILD)
