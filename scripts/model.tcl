package require Tcl 8.6

namespace eval ::model {
    namespace export read_figures parse_figures fit_decision error_pct compare_decisions largest smallest
}

# FIGURES FROM A LOG

# A figure is a line "name = number", as ngspice's print and .meas and the model testbench write
# them; .meas may add its trig= and targ= times after the value.
proc ::model::parse_figures {text names {source log}} {
    set error_pattern {^\s*((error|fatal)\y|.*simulation\(s\) aborted|.*interrupted due to error|.*timestep too small|.*no such command|.*unable to open|.*undefined parameter|.*unknown subckt|.*could not find|.*too (few|many) parameters for subcircuit|.*syntax error|.*time-out)}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?meas(ure)?\s.*failed} $line] || [regexp -nocase {^\s*\w+\s*=\s*failed\y} $line]} {
            error "$source: a measure failed: [string trim $line]"
        }
        if {[regexp -nocase $error_pattern $line]} {
            error "$source: simulator error: [string trim $line]"
        }
    }

    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line -nocase \
            "^\\s*$name\\s*=\\s*(\\S*)((?:\\s+(?:targ|trig|from|to|at)=\\s*\\S+)*)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "$source: no line for $name"
        }
        if {[llength $found] > 3} {
            error "$source: more than one line for $name"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$source: $name is not a number: \"$value\""
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc ::model::read_figures {path names} {
    if {![file isfile $path]} {
        error "$path: no log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse_figures $text $names $path
}

# DECISION FIT

# t_decide(dV) = t_0 + tau * ln(V_swing / dV), least squares in ln(V_swing / dV). Points are
# {split_mv time_ns} pairs. A larger split must decide faster, so a fit that slows with the split
# is refused rather than handed to the model.
proc ::model::fit_decision {points swing_mv} {
    if {![string is double -strict $swing_mv] || $swing_mv <= 0} {
        error "swing must be a positive number of mV, got \"$swing_mv\""
    }
    if {[llength $points] < 3} {
        error "decision fit needs three splits, got [llength $points]"
    }
    set xs {}
    set ys {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "decision point must be {split_mv time_ns}, got \"$point\""
        }
        lassign $point split time
        foreach value [list $split $time] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "decision point is not a number: \"$point\""
            }
        }
        if {$split <= 0 || $time <= 0} {
            error "decision point needs a positive split and time, got \"$point\""
        }
        lappend xs [expr {log($swing_mv / double($split))}]
        lappend ys [expr {double($time)}]
    }

    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx < 1e-6} {
        error "decision fit needs distinct splits"
    }
    set tau [expr {$sxy / $sxx}]
    if {$tau <= 0} {
        error "decision time does not fall with the split (tau = [format %.4g $tau] ns)"
    }
    set t0 [expr {$y_mean - $tau * $x_mean}]

    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($t0 + $tau * $x - $y))}]
    }
    dict create t0_ns $t0 tau_ns $tau residual_ns $worst
}

proc ::model::decision_time {fit swing_mv split_mv} {
    expr {[dict get $fit t0_ns] + [dict get $fit tau_ns] * log($swing_mv / double($split_mv))}
}

# COMPARISON

proc ::model::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "access time is not a number: \"$value\""
        }
    }
    if {$transistors <= 0 || $model <= 0} {
        error "access times must be positive, got $model ns (model) and $transistors ns (transistors)"
    }
    expr {100.0 * ($model - $transistors) / $transistors}
}

# Decisions are dicts of code to 0 or 1, and both must hold the same codes.
proc ::model::compare_decisions {model slice} {
    if {[dict size $model] == 0} {
        error "no decisions to compare"
    }
    if {[lsort -integer [dict keys $model]] ne [lsort -integer [dict keys $slice]]} {
        error "decisions at codes [lsort -integer [dict keys $model]] (model) and [lsort -integer [dict keys $slice]] (slice) differ"
    }
    set mismatches {}
    foreach code [lsort -integer [dict keys $model]] {
        set ours [dict get $model $code]
        set theirs [dict get $slice $code]
        foreach value [list $ours $theirs] {
            if {$value ne "0" && $value ne "1"} {
                error "decision at code $code must be 0 or 1, got \"$value\""
            }
        }
        if {$ours != $theirs} {
            lappend mismatches $code
        }
    }
    return $mismatches
}

# WORST CASES

proc ::model::Numbers {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "not a number: \"$value\""
        }
    }
}

proc ::model::largest {values} {
    Numbers $values
    tcl::mathfunc::max {*}$values
}

proc ::model::smallest {values} {
    Numbers $values
    tcl::mathfunc::min {*}$values
}

package provide model 1.0
