# Dilvox: sign-off, benches and tests
SIGNOFF_CONFIG := signoff/dilvox.toml
CORNER ?= tt
BENCHES := ac_eeg ac_ecg noise stability offset zin supply startup chopped servo_hold model logic flow
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk

.PHONY: help setup test signoff layout ctrl $(BENCHES) cases plots tables nodesets crossings

help:
	@echo "make test              set-up where missing, then the tests of the project's own code"
	@echo "make signoff           every sign-off configuration, whole (hours), then the open items"
	@echo "make layout            the drawn core into build/layout"
	@echo "make ctrl              dilvox_ctrl through the OpenROAD flow into build/logic, with its SPICE"
	@echo "make BENCH CORNER=tt   one bench at one corner: $(BENCHES)"
	@echo "make plots RUN=DIR     the datasheet's plots from a whole sign-off run in project tree DIR"
	@echo "make tables RUN=DIR    the README's and the datasheet's tables from the same run"
	@echo "make crossings         the short benches at the crossings of the ranges (doc/crossings.rst)"
	@echo "make nodesets          benches/released.inc, after a change to the analog cells"
	@echo "make cases             the test inputs of tests/cases"

# Python and the system tools that the tests and the faults need
setup:
	command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	command -v verilator >/dev/null || (apt-get update -q && apt-get install -y -q verilator)
	command -v iverilog >/dev/null || (apt-get update -q && apt-get install -y -q iverilog)
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --no-cache-dir pytest

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: setup layout ctrl
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	cat signoff/pending

# the drawn core: Magic's device cells, then the placing and wiring script (build/layout, never committed)
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/dilvox_core_devices.tcl > devices.log
	$(PYTHON_EXE) layout/dilvox_core.py build/layout/dilvox_core_devices.gds build/layout/dilvox_core.gds

# the control logic: the stock flow builds it and its routed netlist becomes SPICE of kit cells
# (python3 -m dilvox.ctrl_state reads the benches' starting states off that netlist, for the
# switch of the benches to it, which is an open item)
ctrl:
	$(PYTHON) -m dilvox.flow --out build/logic

# one bench at one corner while designing, on the extracted core: make noise CORNER=ss_cold
$(BENCHES): layout ctrl
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

cases:
	$(PYTHON) tests/cases/make_cases.py

# the datasheet's plots and tables from a whole sign-off run, for example CI's clean clone
RUN ?= .
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir matplotlib
	$(PYTHON) doc/plots/make_plots.py $(RUN)
	$(PYTHON) doc/plots/model_plots.py $(RUN)/build/signoff/dilvox/spec/model/tt

tables:
	$(PYTHON) doc/make_tables.py $(RUN)

# the frozen benches' starting point, after any change to the cells
nodesets:
	$(PYTHON) benches/make_nodesets.py

comma := ,
space := $(subst ,, )

# the short benches once at the crossings of the ranges, outside CI (doc/crossings.rst)
CROSSING_CORNERS := ss_cold_rc_low ff_hot_low_supply ff_hot_rc_high ff_hot_low_supply_rc_high
CROSSING_BENCHES := ac_eeg ac_ecg stability startup supply
crossings:
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) --samples 0 -j 4 --out build/crossings
