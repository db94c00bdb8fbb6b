# recsar: make targets. Every figure comes from signoff (the project's sign-off tool), which runs the
# benches in benches/ on the cells in cells/ at the corners of signoff/recsar.limits.toml.
SHELL := /bin/bash
CONFIG := signoff/recsar.toml
PYTHON ?= python3

.PHONY: typ corners wake comp test datasheet

# Sixteen codes, offset and gain at typical, 1.8 V, 27 C.
typ:
	signoff sim $(CONFIG) dc --corner tt
	@$(PYTHON) benches/post.py dc "$$(ls -d build/signoff/recsar.sim.dc/spec/dc/tt*/ | head -1)run.log"

# The same set at every corner, then the offset under 30 fixed-seed mismatch draws at typical.
corners:
	signoff sim $(CONFIG) dc --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) offset --samples 30

# Power-down current and the first conversion after release, at every corner.
wake:
	signoff sim $(CONFIG) wake --corner tt,ss_cold,ff_hot

# The comparator's noise and decision time, at every corner.
comp:
	signoff sim $(CONFIG) comp --corner tt,ss_cold,ff_hot

# The DAC netlist is written from the weights in rtl/recsar_pkg.sv; dac-build writes a fresh copy into
# build/, which signoff's [[rebuilt]] check holds the committed one to.
dac:
	$(PYTHON) cells/recsar_dac.py > cells/recsar_dac.spice

dac-build:
	@mkdir -p build
	$(PYTHON) cells/recsar_dac.py > build/recsar_dac.spice

# Own tests: the netlist against the weights, the timeout deck's copy of the top level, and the
# measurement code (benches/post.py, codes.py, margins.py) on cases with known answers.
unit-test:
	$(PYTHON) tests/check_weights.py
	$(PYTHON) tests/check_tied.py
	$(PYTHON) tests/run_tests.py

# The datasheet: doc/datasheet.md and its plots (doc/ds_*.png), written by doc/datasheet.py from the last
# sign-off run in build/signoff/ (the DAC core's and the macro's); runs them first if they are missing.
# matplotlib comes with the system Python (Debian python3-matplotlib, which .ci/run installs).
DS_PYTHON ?= /usr/bin/python3
datasheet: build/signoff/recsar/report.json build/signoff/recsar_dac/report.json
	$(DS_PYTHON) doc/datasheet.py

build/signoff/recsar/report.json:
	$(MAKE) signoff-run

build/signoff/recsar_dac/report.json:
	$(MAKE) dac-signoff

include logic/logic.mk
include layout/layout.mk
include layout/bootsw.mk
include model/model.mk

# What CI runs (.ci/run): the builds that signoff compares or reads, the own tests, the logic bench, the
# sign-off, the datasheet.
test: dac-build logic-build dac-gds bootsw-gds unit-test logic-test dac-signoff bootsw-signoff signoff-run datasheet

.PHONY: signoff-run dac dac-build unit-test
signoff-run: dac-build logic-build dac-gds bootsw-gds
	signoff run $(CONFIG)
