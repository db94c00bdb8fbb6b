# cts_post.tcl: the block's constraints back after the (empty) clock tree step, with the clocks
# propagated through their wiring from here on.
source [file join [file dirname [info script]] $::env(DESIGN_NAME).sdc]
set_propagated_clock [all_clocks]
