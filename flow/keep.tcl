# keep.tcl: hold the synthesised netlist as it is through the flow (sourced before floorplanning).
# Every instance and net is dont_touch, so repair_design, repair_timing and the clock tree builder
# change no cell and add no buffer: the routed nets stay those of logic/recsar_ctrl.spice.
# Signal nets are marked before the supply nets exist; the supply pins are joined first, as the platform's grid script joins them, since the grid skips
# dont_touch instances. The flow has one supply: the two domains' VDDAI and VDDSW are both VDD here.
set_dont_touch [get_nets -hierarchical *]
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch [get_cells -hierarchical *]
puts "keep: [llength [get_cells -hierarchical *]] cells and [llength [get_nets -hierarchical *]] nets dont_touch"
