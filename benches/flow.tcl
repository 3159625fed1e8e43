set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flowfigures.tcl]

set results [file join $root build flow results sky130hd bazot_trim base]
set route_report [file join $root build flow reports sky130hd bazot_trim base 5_route_drc.rpt]
set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# One OpenROAD session for each corner, so that no clock latency mixes two corners.
proc retime {corner liberty folder} {
    global root results
    set log [file join $folder retime_$corner.log]
    set ::env(RETIME_RESULTS) $results
    set ::env(RETIME_LIBERTY) $liberty
    set ::env(RETIME_SDC) [file join $root flow bazot_trim.sdc]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow retime.tcl] >& $log} message]} {
        error "OpenROAD failed at the $corner corner (see $log): $message"
    }
    flowfigures::corner [flowfigures::read_file $log]
}

proc main {} {
    global root kit_lib route_report
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow-bench]}]
    file mkdir $folder

    set views [flowfigures::corner_views [flowfigures::read_file [file join $root flow config.mk]] $kit_lib]
    set corners {}
    dict for {corner liberty} $views {
        set figures [retime $corner $liberty $folder]
        dict set corners $corner $figures
        puts [format "%s: setup %.4f ns, hold %.4f ns, unrouted nets %d" $corner \
            [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] [dict get $figures unrouted_nets]]
    }

    set violations [flowfigures::route_violations [flowfigures::read_file $route_report]]
    set worst [flowfigures::worst $corners $violations]
    puts "route_violations = [dict get $worst route_violations]"
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack_ns]]
}

if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
}
