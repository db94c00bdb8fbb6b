# logic/logic.mk: the SAR logic's targets, included by the top Makefile (paths relative to the
# repository root). Needs PDK_ROOT, yosys (read_slang built in), verilator and python3.
#   logic        synthesise rtl/ to sky130_fd_sc_hd and write logic/recsar_ctrl.spice (the SAR
#                control), logic/recsar_enc.spice (the output encoder) and logic/kit_cells.txt
#   logic-build  regenerate into build/logic/ only, when a source is newer (signoff's [[rebuilt]]
#                compares it with the committed netlists)
#   logic-test   the logic bench, tb/run.sh (Verilator and Icarus; prints failures = N)

LOGIC_YOSYS  ?= yosys
LOGIC_PYTHON ?= python3
LOGIC_SRC    := rtl/recsar_pkg.sv rtl/recsar_ctrl.sv rtl/recsar_enc.sv logic/synth.tcl \
                logic/gates2spice.py logic/recsar_ctrl.wireloads logic/recsar_enc.wireloads

# $(call logic_gen,DIR,OUTDIR): both blocks synthesised into DIR, their netlists and the kit cell
# list written into OUTDIR
define logic_gen
	mkdir -p $(1) $(2)
	TMPDIR=/tmp TOP=recsar_ctrl OUT=$(1)/recsar_ctrl.json $(LOGIC_YOSYS) -q -l $(1)/synth.log -c logic/synth.tcl
	TMPDIR=/tmp TOP=recsar_enc OUT=$(1)/recsar_enc.json $(LOGIC_YOSYS) -q -l $(1)/synth_enc.log -c logic/synth.tcl
	$(LOGIC_PYTHON) logic/gates2spice.py $(1)/recsar_ctrl.json $(2)/recsar_ctrl.spice \
	  $(1)/recsar_enc.json $(2)/recsar_enc.spice $(2)/kit_cells.txt
endef

.PHONY: logic logic-build logic-test

logic: $(LOGIC_SRC)
	$(call logic_gen,build/logic-out,logic)

# the built netlists, remade when a source changes (the make targets that simulate depend on them)
LOGIC_BUILT := build/logic/recsar_ctrl.spice build/logic/recsar_enc.spice build/logic/kit_cells.txt
$(LOGIC_BUILT) &: $(LOGIC_SRC)
	$(call logic_gen,build/logic,build/logic)

logic-build: $(LOGIC_BUILT)

logic-test:
	tb/run.sh
