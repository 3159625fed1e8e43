namespace eval flowfigures {}

proc flowfigures::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LIBERTY OF EACH CORNER
# {slow PATH fast PATH} from the flow's design configuration, with $(KIT_LIB) expanded.
proc flowfigures::corner_views {text kit_lib} {
    set views {}
    foreach corner {slow fast} {
        set name [string toupper $corner]_LIB_FILES
        if {![regexp -line "^export $name = \\\$\\(KIT_LIB\\)/(\\S+\\.lib)\\s*$" $text -> file]} {
            error "no single Liberty for $name in the flow configuration"
        }
        dict set views $corner [file join $kit_lib $file]
    }
    return $views
}

# ONE CORNER
# The retime lines of one OpenROAD session, as {unrouted_nets N setup_slack_ns X hold_slack_ns Y}.
# A slack beyond a millisecond is OpenSTA's mark for a corner without constrained paths.
proc flowfigures::corner {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "retime *" $line]} continue
        if {![regexp {^retime (unrouted_nets|setup_slack_ns|hold_slack_ns) = (\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "garbled line: $line"
        }
        if {[dict exists $found $name]} { error "$name printed twice" }
        dict set found $name $value
    }
    foreach name {unrouted_nets setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $name]} { error "no $name in the log" }
    }
    if {![string is integer -strict [dict get $found unrouted_nets]] || [dict get $found unrouted_nets] < 0} {
        error "unrouted net count is not a count: [dict get $found unrouted_nets]"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {abs([dict get $found $name]) >= 1e6} { error "$name has no constrained path" }
    }
    return $found
}

# ROUTER REPORT
# Each violation of the detailed router's report opens with its type, then its sources, an optional
# comment and its box. An empty report is a clean route.
proc flowfigures::route_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type:\s*\S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s*(srcs:|comment:|bbox = \()} $line]} {
            error "garbled line in the router's report: $line"
        }
    }
    return $count
}

# WORST OVER THE CORNERS
proc flowfigures::worst {corners violations} {
    if {[dict size $corners] == 0} { error "no corner timed" }
    set unrouted 0
    set setup {}
    set hold {}
    dict for {corner figures} $corners {
        set unrouted [expr {max($unrouted, [dict get $figures unrouted_nets])}]
        lappend setup [dict get $figures setup_slack_ns]
        lappend hold [dict get $figures hold_slack_ns]
    }
    dict create route_violations [expr {$violations + $unrouted}] \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] hold_slack_ns [tcl::mathfunc::min {*}$hold]
}
