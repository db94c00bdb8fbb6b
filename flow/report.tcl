# report.tcl: sign-off figures of one routed logic block (run by flow/run.sh in OpenROAD).
# Environment: FLOW_TOP (the block), FLOW_RESULTS (the flow's results folder), FLOW_LOGS (its logs),
# FLOW_SLOW_LIB and FLOW_FAST_LIB (the kit views of flow/config.mk).
# Reads 6_final.odb, the block's own SDC (flow/FLOW_TOP.sdc) and the final extraction (6_final.spef),
# one STA session with both corners, clocks propagated through their routed nets, and prints
# "key value" lines: worst setup and hold slack at each corner (ns), failing endpoints, unconstrained
# endpoints (those not declared untimed in the SDC), antenna violations and routing DRC errors.
set top $::env(FLOW_TOP)
set res $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $res/6_final.odb
read_sdc [file join [file dirname [info script]] $top.sdc]
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef

proc out {key value} { puts "FIGURE $key $value" }

# worst slack at each corner; a corner with no timed path of a kind stops the report
foreach corner {slow fast} {
  foreach {kind m} {setup max hold min} {
    set s [sta::worst_slack_scene [sta::find_scene $corner] $m]
    if {abs($s) > 1e-3} { error "report: no $kind path at $corner ($s)" }
    out ${kind}_${corner}_ns [format %.4f [expr {$s * 1e9}]]
  }
}
out failing_endpoints [expr {[sta::endpoint_violation_count max] + [sta::endpoint_violation_count min]}]

# unconstrained endpoints, less those the SDC declares untimed: its ::untimed_outputs, and endpoints
# whose every startpoint is one of its ::untimed_inputs
set untimed_in {}
foreach p [get_ports $::untimed_inputs] { lappend untimed_in [get_full_name $p] }
set untimed_out {}
if {[llength $::untimed_outputs]} {
  foreach p [get_ports $::untimed_outputs] { lappend untimed_out [get_full_name $p] }
}
set tmp [file join $res unconstrained.txt]
check_setup -verbose -unconstrained_endpoints > $tmp
set f [open $tmp]
set lines [split [read $f] "\n"]
close $f
set count 0
set declared 0
foreach line $lines {
  if {![regexp {^  (\S+)$} $line -> ep]} { continue }
  if {[lsearch -exact $untimed_out $ep] >= 0} { incr declared; continue }
  set pins [get_pins -quiet $ep]
  if {[llength $pins]} {
    set starts {}
    foreach s [get_fanin -to $pins -startpoints_only -flat] { lappend starts [get_full_name $s] }
    set all_untimed [expr {[llength $starts] > 0}]
    foreach s $starts {
      if {[lsearch -exact $untimed_in $s] < 0} { set all_untimed 0 }
    }
    if {$all_untimed} { incr declared; continue }
  }
  puts "report: unconstrained endpoint $ep"
  incr count
}
out unconstrained_endpoints $count
out untimed_endpoints $declared

out antenna_violations [check_antennas]

# routing DRC errors after the last detailed routing iteration (the flow's own metric)
set f [open $::env(FLOW_LOGS)/5_2_route.json]
set js [read $f]
close $f
if {![regexp {"detailedroute__route__drc_errors": *([0-9]+)} $js -> drc]} {
  error "report: no DRC count in 5_2_route.json"
}
out drc_violations $drc
