# cts_pre.tcl: no clock tree. The clock nets are kept as synthesised (dont_touch), so the tree
# builder is given no clock; cts_post.tcl restores the constraints.
delete_clock [all_clocks]
