# Worst slack of the routed block at one corner, in its own session
set corner $::env(NOOSIG_CORNER)
set results $::env(NOOSIG_RESULTS)

read_liberty $::env(NOOSIG_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(NOOSIG_SDC)

# Routed parasitics, worst RC at the slow corner and least at the fast one
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NOOSIG_RC_RULES)
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

# Setup, recovery and max delays, then hold and removal
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {max($setup, $hold) > 1e6} {
    error "no constrained path at the $corner corner"
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "worst_slack_ns = [format %.3f [expr {min($setup, $hold)}]]"

# Signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
