# flow/config.mk: the SAR logic through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Read by flow/run.sh once for each logic block, which passes FLOW_TOP (recsar_ctrl or recsar_enc),
# FLOW_NETLIST (the Verilog written from the Yosys JSON of logic/synth.tcl) and FLOW_DIR (this
# folder). The flow places and routes that netlist as it is: every cell and net is dont_touch
# (flow/keep.tcl), so no resizing, buffering or tie cloning, and the routed nets are the nets of
# logic/FLOW_TOP.spice.
export DESIGN_NAME     = $(FLOW_TOP)
export DESIGN_NICKNAME = $(FLOW_TOP)
export PLATFORM        = sky130hd

# the netlist of logic/synth.tcl, not a second synthesis
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export SDC_FILE            = $(FLOW_DIR)/$(FLOW_TOP).sdc

# slow and fast kit views (ss_cold and ff_hot of the specification: the nearest kit views, the slow
# one 20 mV below 1.62 V); tt for the stages that read one library
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# keep the design's kit cells: the patterns that logic/synth.tcl keeps out (the hd library has no
# _lp cells), beside the platform's
export DONT_USE_CELLS += sky130_fd_sc_hd__clkinv* sky130_fd_sc_hd__dly* sky130_fd_sc_hd__*_0

# about 110 (control) and 300 (encoder) cells: small cores, with room for the grid's straps
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# the netlist is kept as synthesised (flow/keep.tcl marks it before the first repair)
export PRE_FLOORPLAN_TCL       = $(FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export REMOVE_ABC_BUFFERS      = 0
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_LAST_GASP          = 1

# no clock tree: the clock nets are kept as synthesised (CLK reaches two pins in the control, eleven
# in the encoder; EOC twelve), so the clocks are withheld from the tree builder
export PRE_CTS_TCL  = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_post.tcl
