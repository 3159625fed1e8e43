package require Tcl 8.6

namespace eval ::search {
    namespace export parse_edges trials result
}

# EDGE RECORDS
# The search deck prints, for every clock edge k from 1, the levels sampled 1 ns ahead of it:
# code_k (0 to 15, column 0), half_level_k, fire_level_k, accept_level_k and dout_level_k.
proc ::search::parse_edges {text {source log}} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\w+\s*=\s*failed\s*$} $line] || [regexp -nocase {^\s*(error|fatal)\y} $line]} {
            error "$source: [string trim $line]"
        }
    }
    set edges {}
    for {set index 1} {1} {incr index} {
        set record [dict create]
        foreach {key name} [list code code_$index half half_level_$index fire fire_level_$index \
                accept accept_level_$index dout dout_level_$index] {
            set found [regexp -all -inline -line -nocase "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
            if {[llength $found] > 2} {
                error "$source: more than one line for $name"
            }
            if {[llength $found] == 2} {
                dict set record $key [lindex $found 1]
            }
        }
        if {[dict size $record] == 0} break
        set missing {}
        foreach key {code half fire accept dout} {
            if {![dict exists $record $key]} { lappend missing $key }
        }
        if {[llength $missing]} {
            error "$source: edge $index has no [join $missing {, }]"
        }
        dict for {key value} $record {
            if {![string is double -strict $value] || $value != round($value)} {
                error "$source: $key at edge $index is not a whole number: \"$value\""
            }
            set value [expr {int(round($value))}]
            set top [expr {$key eq "code" ? 15 : 1}]
            if {$value < 0 || $value > $top} {
                error "$source: $key at edge $index must be 0 to $top, got $value"
            }
            dict set record $key $value
        }
        lappend edges $record
    }
    if {[llength $edges] < 2} {
        error "$source: fewer than two edge records"
    }
    return $edges
}

# FIRINGS
# Edge k fires when CAL_FIRE was high ahead of it; the control's report and DOUT ahead of edge k+1 say
# whether it was accepted and what it decided. A refused firing is left out.
proc ::search::trials {edges} {
    set found {}
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set edge [lindex $edges $index]
        set next [lindex $edges $index+1]
        if {[dict get $edge fire] && [dict get $next accept]} {
            lappend found [list [dict get $edge code] [dict get $edge half] [dict get $next dout]]
        }
    }
    return $found
}

# The code left in column 0 must keep the bit at its own level and drop it one code up, both with HALF high.
proc ::search::result {edges} {
    set code [dict get [lindex $edges end] code]
    set found [trials $edges]
    set decisions [dict create]
    foreach trial $found {
        lassign $trial trial_code half decision
        if {$half} { dict set decisions $trial_code $decision }
    }
    set next [expr {$code + 1}]
    foreach level [list $code $next] {
        if {![dict exists $decisions $level]} {
            error "no accepted firing at code $level with HALF high"
        }
    }
    set at_code [dict get $decisions $code]
    set at_next [dict get $decisions $next]
    dict create search_code $code firings [llength $found] decision_at_code $at_code \
        decision_at_next $at_next decision_changes [expr {$at_code == 1 && $at_next == 0}]
}

package provide search 1.0
