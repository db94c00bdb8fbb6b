# Synthesis of the SAR logic to sky130_fd_sc_hd, keeping each block's power-domain hierarchy.
# Run from the repository root:  TMPDIR=/tmp yosys -c logic/synth.tcl
# Environment: PDK_ROOT (kit root); TOP (recsar_ctrl, the default, or recsar_enc); OUT (JSON to
# write, default logic/TOP.json); VOUT (optional: also a gate-level Verilog netlist, for the reset
# test of tb/).
yosys -import

set lib "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if {[info exists ::env(TOP)]} { set top $::env(TOP) } else { set top recsar_ctrl }
if {[info exists ::env(OUT)]} { set out $::env(OUT) } else { set out logic/$top.json }

# each block: its sources and its kept submodules (one a power domain) with their instance names
set blocks {
  recsar_ctrl {src {rtl/recsar_pkg.sv rtl/recsar_ctrl.sv}
               sub {recsar_ctrl_aon u_aon recsar_ctrl_loop u_loop}}
  recsar_enc  {src {rtl/recsar_pkg.sv rtl/recsar_enc.sv}
               sub {recsar_enc_aon u_aon recsar_enc_core u_core}}
}
if {![dict exists $blocks $top]} { error "synth.tcl: unknown TOP $top" }
set src [dict get $blocks $top src]
set sub [dict get $blocks $top sub]

# Kit cells as black boxes (the isolation, latch and delay cells that the RTL instantiates).
read_liberty -lib $lib
read_slang {*}$src --top $top --keep-hierarchy

hierarchy -check -top $top
# read_slang names kept submodules after their instance path; give them their own names.
dict for {m inst} $sub {
  set old "$m\$$top.$inst"
  yosys chtype -map $old $m $top
  yosys rename $old $m
}
hierarchy -check -top $top
synth -top $top
# No lpflow cells other than the instantiated isolation cells; no clock gates or probe cells.
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *clkinv* -dont_use *dly* -dont_use *_0 -dont_use *_lp*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# short, stable names for the generated cells and nets
yosys rename -enumerate -pattern _%_
check -assert
stat -liberty $lib
write_json $out
if {[info exists ::env(VOUT)]} { write_verilog -noattr $::env(VOUT) }
