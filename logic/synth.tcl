# Synthesis of recsar_ctrl to sky130_fd_sc_hd, keeping the aon / loop hierarchy.
# Run from the repository root:  TMPDIR=/tmp yosys -c logic/synth.tcl
# Environment: PDK_ROOT (kit root); OUT (JSON to write, default logic/recsar_ctrl.json).
yosys -import

set lib "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if {[info exists ::env(OUT)]} { set out $::env(OUT) } else { set out logic/recsar_ctrl.json }

# Kit cells as black boxes (the isolation, latch and delay cells that the RTL instantiates).
read_liberty -lib $lib
read_slang rtl/recsar_pkg.sv rtl/recsar_ctrl.sv --top recsar_ctrl --keep-hierarchy

hierarchy -check -top recsar_ctrl
# read_slang names kept submodules after their instance path; give them their own names.
foreach m {recsar_ctrl_aon recsar_ctrl_loop} {
  set inst [dict get {recsar_ctrl_aon u_aon recsar_ctrl_loop u_loop} $m]
  set old "$m\$recsar_ctrl.$inst"
  yosys chtype -map $old $m recsar_ctrl
  yosys rename $old $m
}
hierarchy -check -top recsar_ctrl
synth -top recsar_ctrl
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
