package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts flowfigures.tcl]
set cases [file join $here cases]

proc case {name} { flowfigures::read_file [file join $::cases $name] }

proc figures {unrouted setup hold} {
    dict create unrouted_nets $unrouted setup_slack_ns $setup hold_slack_ns $hold
}

# ONE CORNER

test corner-1.1 {known answer, negative setup keeps its sign} -body {
    flowfigures::corner [case flow_retime_slow.log]
} -result {unrouted_nets 0 setup_slack_ns -0.7854 hold_slack_ns 0.1843}

test corner-1.2 {garbled number fails} -body {
    flowfigures::corner [case flow_retime_garbled.log]
} -returnCodes error -match glob -result {garbled line: retime setup_slack_ns = -0.78.54}

test corner-1.3 {missing hold line fails} -body {
    flowfigures::corner [case flow_retime_no_hold.log]
} -returnCodes error -result {no hold_slack_ns in the log}

test corner-1.4 {corner without constrained paths fails} -body {
    flowfigures::corner [case flow_retime_unconstrained.log]
} -returnCodes error -result {setup_slack_ns has no constrained path}

test corner-1.5 {missing log fails} -body {
    case flow_retime_absent.log
} -returnCodes error -match glob -result {cannot read *flow_retime_absent.log}

test corner-1.6 {empty log fails} -body {
    flowfigures::corner ""
} -returnCodes error -result {no unrouted_nets in the log}

# ROUTER REPORT

test route-1.1 {two violations counted} -body {
    flowfigures::route_violations [case flow_route_drc.rpt]
} -result 2

test route-1.2 {empty report is a clean route} -body {
    flowfigures::route_violations [case flow_route_clean.rpt]
} -result 0

test route-1.3 {garbled line fails} -body {
    flowfigures::route_violations [case flow_route_garbled.rpt]
} -returnCodes error -match glob -result {garbled line in the router's report:*violation typ}

test route-1.4 {missing report fails} -body {
    case flow_route_absent.rpt
} -returnCodes error -match glob -result {cannot read *}

# WORST OVER THE CORNERS

test worst-1.1 {slow corner worse in setup, fast in hold} -body {
    flowfigures::worst [dict create slow [figures 0 -0.7854 0.1843] fast [figures 0 1.8089 0.1371]] 0
} -result {route_violations 0 setup_slack_ns -0.7854 hold_slack_ns 0.1371}

test worst-1.2 {fast corner worse in setup, slow in hold} -body {
    flowfigures::worst [dict create slow [figures 0 0.9 -0.02] fast [figures 0 0.3 0.05]] 0
} -result {route_violations 0 setup_slack_ns 0.3 hold_slack_ns -0.02}

test worst-1.3 {unrouted nets add to the router's violations} -body {
    flowfigures::worst [dict create slow [flowfigures::corner [case flow_retime_slow.log]] \
        fast [flowfigures::corner [case flow_retime_fast.log]]] 3
} -result {route_violations 5 setup_slack_ns -0.7854 hold_slack_ns 0.1371}

test worst-1.4 {no corner fails} -body {
    flowfigures::worst {} 0
} -returnCodes error -result {no corner timed}

# LIBERTY OF EACH CORNER

test views-1.1 {slow and fast views in their places} -body {
    flowfigures::corner_views [case flow_config.mk] /kit
} -result {slow /kit/sky130_fd_sc_hd__ss_100C_1v60.lib fast /kit/sky130_fd_sc_hd__ff_100C_1v95.lib}

test views-1.2 {configuration without a fast view fails} -body {
    flowfigures::corner_views "export SLOW_LIB_FILES = \$(KIT_LIB)/a.lib\n" /kit
} -returnCodes error -result {no single Liberty for FAST_LIB_FILES in the flow configuration}

cleanupTests
