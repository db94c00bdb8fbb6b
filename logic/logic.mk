# logic/logic.mk: the SAR logic's targets, included by the top Makefile (paths relative to the
# repository root). Needs PDK_ROOT, yosys (read_slang built in), verilator and python3.
#   logic        synthesise rtl/ to sky130_fd_sc_hd and write logic/recsar_ctrl.spice and
#                logic/kit_cells.txt
#   logic-build  regenerate into build/logic/ only (signoff's [[rebuilt]] compares it with the
#                committed netlist)
#   logic-test   the Verilator bench (prints failures = N)

LOGIC_YOSYS  ?= yosys
LOGIC_PYTHON ?= python3
LOGIC_SRC    := rtl/recsar_pkg.sv rtl/recsar_ctrl.sv logic/synth.tcl logic/gates2spice.py

# $(call logic_gen,DIR,SPICE,KITCELLS)
define logic_gen
	mkdir -p $(1)
	TMPDIR=/tmp OUT=$(1)/recsar_ctrl.json $(LOGIC_YOSYS) -q -l $(1)/synth.log -c logic/synth.tcl
	$(LOGIC_PYTHON) logic/gates2spice.py $(1)/recsar_ctrl.json $(2) $(3)
endef

.PHONY: logic logic-build logic-test

logic: $(LOGIC_SRC)
	$(call logic_gen,build/logic-out,logic/recsar_ctrl.spice,logic/kit_cells.txt)

logic-build: $(LOGIC_SRC)
	$(call logic_gen,build/logic,build/logic/recsar_ctrl.spice,build/logic/kit_cells.txt)

logic-test:
	tb/run.sh
