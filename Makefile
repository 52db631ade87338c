CONFIG := signoff/skolatchsar.toml
CORNER ?= tt
FAST ?= 1
PYTHON ?= python3
BENCHES := dc_codes comparator_speed comparator_offset set_window bias_startup wakeup supply
SINGLE_MODE := powerdown sampling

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
