# One corner of the routed block, timed on its own with the extracted parasitics.
# RETIME_RESULTS names the flow's results folder and RETIME_LIBERTY the corner's Liberty.
foreach name {RETIME_RESULTS RETIME_LIBERTY RETIME_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "retime: $name is not set"
        exit 1
    }
}
set results $::env(RETIME_RESULTS)
foreach file [list $::env(RETIME_LIBERTY) $::env(RETIME_SDC) $results/6_final.odb $results/6_final.spef] {
    if {![file readable $file]} {
        puts stderr "retime: cannot read $file"
        exit 1
    }
}

read_liberty $::env(RETIME_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(RETIME_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ROUTING
# A signal net of two or more pins without a wire counts as a violation of its own.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

# SLACK
# worst_slack covers every check of the corner: setup, hold, recovery, removal and the clock gate.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

puts "retime unrouted_nets = $unrouted"
puts [format "retime setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "retime hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
