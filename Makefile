# recsar: make targets. Every figure comes from signoff (the project's sign-off tool), which runs the
# benches in benches/ on the cells in cells/ at the corners of signoff/recsar.limits.toml.
SHELL := /bin/bash
CONFIG := signoff/recsar.toml
PYTHON ?= python3

.PHONY: typ corners wake comp test datasheet
.DEFAULT_GOAL := typ

include logic/logic.mk
include layout/layout.mk
include layout/comp.mk
include layout/bootsw.mk

# The built views that the simulations read, each made by a file rule from its sources: the DAC
# netlist (for signoff's [[rebuilt]] check), the logic's gate-level netlists and kit cell list, and
# the drawn blocks' GDS (layout/*.mk). A target that simulates depends on them, so that it reaches its
# simulation from a fresh clone.
VIEWS := build/recsar_dac.spice $(LOGIC_BUILT) $(LAYOUT_GDS)

include model/model.mk

# Sixteen codes, offset and gain at typical, 1.8 V, 27 C.
typ: $(VIEWS)
	signoff sim $(CONFIG) dc --corner tt
	@$(PYTHON) benches/post.py dc "$$(ls -d build/signoff/recsar.sim.dc/spec/dc/tt*/ | head -1)run.log"

# The same set at every corner, then the offset under 30 fixed-seed mismatch draws at typical.
corners: $(VIEWS)
	signoff sim $(CONFIG) dc --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) offset --samples 30

# Power-down current and the first conversion after release, at every corner.
wake: $(VIEWS)
	signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot

# The comparator's noise and decision time, at every corner.
comp: $(VIEWS)
	signoff sim $(CONFIG) comp --corner tt,ss_cold,ff_hot

# The DAC netlist is written from the weights in rtl/recsar_pkg.sv; dac-build writes a fresh copy into
# build/, which signoff's [[rebuilt]] check holds the committed one to.
dac:
	$(PYTHON) cells/recsar_dac.py > cells/recsar_dac.spice

dac-build: build/recsar_dac.spice

build/recsar_dac.spice: cells/recsar_dac.py rtl/recsar_pkg.sv
	@mkdir -p build
	$(PYTHON) cells/recsar_dac.py > $@

# Own tests: the netlist against the weights, the timeout deck's copy of the top level, and the
# measurement code (benches/post.py, codes.py, margins.py) on cases with known answers.
unit-test:
	$(PYTHON) tests/check_weights.py
	$(PYTHON) tests/check_tied.py
	$(PYTHON) tests/run_tests.py

# The datasheet: doc/datasheet.md and its plots (doc/ds_*.png), written by doc/datasheet.py from the last
# sign-off run in build/signoff/ (the macro's and the drawn blocks' own); runs them first if they are missing.
# matplotlib comes with the system Python (Debian python3-matplotlib, which .ci/run installs).
DS_PYTHON ?= /usr/bin/python3
datasheet: build/signoff/recsar/report.json build/signoff/recsar_dac/report.json \
           build/signoff/recsar_comp/report.json build/signoff/recsar_bootsw/report.json
	$(DS_PYTHON) doc/datasheet.py

build/signoff/recsar/report.json:
	$(MAKE) signoff-run

build/signoff/recsar_dac/report.json:
	$(MAKE) dac-signoff

build/signoff/recsar_comp/report.json:
	$(MAKE) comp-signoff

build/signoff/recsar_bootsw/report.json:
	$(MAKE) bootsw-signoff

# What CI runs (.ci/run): the builds that signoff compares or reads, the own tests, the logic bench, the
# drawn blocks' own sign-offs, the converter's sign-off, the datasheet.
test: $(VIEWS) unit-test logic-test dac-signoff comp-signoff bootsw-signoff signoff-run datasheet

.PHONY: signoff-run dac dac-build unit-test views
# the built views alone (.ci/run's first step)
views: $(VIEWS)

signoff-run: $(VIEWS)
	signoff run $(CONFIG)
