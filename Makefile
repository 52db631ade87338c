CONFIG := signoff/skolatchsar.toml
CORNER ?= tt
FAST ?= 1
PYTHON ?= python3
BENCHES := dc_codes comparator_speed comparator_offset set_window model_window bias_startup wakeup supply
SINGLE_MODE := powerdown sampling logic flow

.PHONY: all rtl netlist layout unit signoff test conversion $(BENCHES) $(SINGLE_MODE) clean

all: rtl netlist layout

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

netlist: ip/sar_adc.spice

ip/sar_adc.spice: ip/sar_adc_netlist.py
	$(PYTHON) ip/sar_adc_netlist.py $@

unit:
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check klayout
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make comparator_speed CORNER=ss_cold FAST=0
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at fast=$(FAST)

# a whole conversion, printing the codes
conversion: all
	signoff sim $(CONFIG) conversion --corner $(CORNER) --at fast=$(FAST)
	@cat build/signoff/skolatchsar.sim.conversion/spec/conversion/$(CORNER)_fast_$(FAST)*/post.log

$(SINGLE_MODE): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: all
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all unit signoff

clean:
	rm -rf build

# drawn comparator core
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/comparator_core.gds

build/layout/comparator_core.gds: layout/comparator_core.py ip/comparator_core.spice
	$(LAYOUT_PYTHON) layout/comparator_core.py $@

# recorded upset-window sweep on the extracted core, one simulation a job
SWEEP_JOBS ?= 2
SWEEP_RUNS := sweep-plates sweep-tt-1 sweep-ss_cold-1 sweep-tt-0 sweep-ss_cold-0
MODEL_RUNS := sweep-model-tt-1 sweep-model-ss_cold-1 sweep-model-tt-0 sweep-model-ss_cold-0

.PHONY: sweep $(SWEEP_RUNS) $(MODEL_RUNS)

# the table is written whatever failed, and lists the failures
sweep: all
	mkdir -p build/sweep && date +%s > build/sweep/started
	-$(MAKE) -k -j$(SWEEP_JOBS) $(SWEEP_RUNS) $(MODEL_RUNS)
	$(PYTHON) benches/upset_table.py build/sweep doc/upset_sweep.md \
	  --wall $$(($$(date +%s) - $$(cat build/sweep/started))) --jobs $(SWEEP_JOBS)

$(filter-out sweep-plates,$(SWEEP_RUNS)): sweep-%:
	signoff sim tests/cases/upset_sweep.toml upset_sweep --corner $(word 1,$(subst -, ,$*)) --at fast=$(word 2,$(subst -, ,$*)) --out build/sweep/$*

sweep-plates:
	signoff sim tests/cases/upset_sweep.toml upset_plates --corner tt --out build/sweep/plates

$(MODEL_RUNS): sweep-model-%:
	signoff sim tests/cases/upset_sweep.toml model_params --corner $(word 1,$(subst -, ,$*)) --at fast=$(word 2,$(subst -, ,$*)) --out build/sweep/model-$*

# seeded transient noise runs on the extracted core, tt, fast mode, two seeds pooled
PROBIT_RUNS := probit-seed1 probit-seed2

.PHONY: probit probit-model $(PROBIT_RUNS)

probit: all
	$(MAKE) -j2 $(PROBIT_RUNS) probit-model
	$(PYTHON) benches/probit.py report doc/noise_probit.md build/probit-model model/params/tt.params \
	  $(addprefix build/,$(PROBIT_RUNS))

$(PROBIT_RUNS): probit-seed%:
	signoff sim tests/cases/upset_sweep.toml probit_seed$* --corner tt --at fast=1 --out build/probit-seed$*

probit-model:
	signoff sim tests/cases/upset_sweep.toml model_params --corner tt --at fast=1 --out build/probit-model

# model parameters from block runs at each corner, and the model's built-in tt values
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: model-params
model-params: all
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model_params --corner $$corner --at fast=1 --out build/model_params/$$corner || exit 1; \
	  cp build/model_params/$$corner/spec/model_params/$${corner}_fast_1*/model.params model/params/$$corner.params || exit 1; \
	done
	$(PYTHON) model/params.py --defaults model/params/tt.params model/sar_model_defaults.svh

# the datasheet's plots; the upset-window plot reads the runs of make sweep
PLOT_DATE := $(shell date -u +%F)
DECISION_RUNS := $(addprefix curve-decision-,$(MODEL_CORNERS))

.PHONY: plots curve-model curve-ramp $(DECISION_RUNS)

plots: curve-model curve-ramp $(DECISION_RUNS)
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --run "model bench, tt, fast mode (signoff sim, make plots, $(PLOT_DATE))" \
	  spectrum $(wildcard build/curves/model/spec/model/tt_fast_1*/codes_fast_1.txt) 2039 doc/model_spectrum.png
	$(PYTHON) doc/plots.py --run "benches/ramp.py, model/params/tt.params, seed 1 (make plots, $(PLOT_DATE))" \
	  linearity build/curves/ramp/codes_fast_1.txt doc/model_linearity.png
	$(PYTHON) doc/plots.py --run "decision_curve of tests/cases/datasheet.toml, extracted core (make plots, $(PLOT_DATE))" \
	  decision build/curves/decision doc/decision_time.png
	$(PYTHON) doc/plots.py --run "upset_sweep and model_params runs of make sweep, extracted core and model" \
	  window build/sweep doc/upset_window.png

curve-model: all
	signoff sim $(CONFIG) model --corner tt --at fast=1 --out build/curves/model

curve-ramp: all
	$(PYTHON) benches/ramp.py --params model/params/tt.params --seed 1 --out build/curves/ramp

$(DECISION_RUNS): curve-decision-%: all
	signoff sim tests/cases/datasheet.toml decision_curve --corner $* --out build/curves/decision/$*
