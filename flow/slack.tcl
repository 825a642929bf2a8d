# Worst slack of the routed scrambler with one corner's Liberty, as
# openroad -exit -no_init slack.tcl with FLOW_RESULTS and FLOW_LIBERTY set.
set derate_late 1.05
set derate_early 0.95

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early $derate_early
set_timing_derate -late $derate_late

# PARASITICS
# A driver without parasitics is allowed only on a net with no load, such as the tree's dummy
# load inverter.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]} {
  error "no parasitic annotation report"
}
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pins [get_pins -quiet $name]
  if {![llength $pins]} { error "unannotated driver $name is not a pin" }
  if {[llength [get_pins -quiet -of_objects [get_nets -of_objects $pins]]] > 1} {
    error "net of $name has loads and no parasitics"
  }
  incr loaded
}
if {$loaded != $unannotated} { error "read $loaded of $unannotated unannotated drivers" }

# CLOCK
if {[llength [all_clocks]] != 1} { error "expected one clock, found [llength [all_clocks]]" }
set period [get_property [lindex [all_clocks] 0] period]

# SLACK
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} { error "no constrained path (worst slack $slack)" }
}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "derate_pct = %.4g" [expr {100 * ($derate_late - 1)}]]
puts [format "derate_early_pct = %.4g" [expr {100 * (1 - $derate_early)}]]
puts [format "period_ns = %.6g" $period]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
