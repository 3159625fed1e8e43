package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts offset.tcl]
set cases [file join $here cases]

# SYNTHETIC AMPLIFIERS

# Q = 1 above the offset, as in the slice.
proc amplifier {offset split} {
    incr ::calls
    expr {$split > $offset ? 1 : 0}
}

proc amplifiers {offsets indices splits} {
    incr ::calls
    set decisions {}
    foreach index $indices split $splits {
        lappend decisions [expr {$split > [lindex $offsets $index] ? 1 : 0}]
    }
    return $decisions
}

# Vos(code) = base + step (code - 8), and HALF lowers it by half a step.
proc trim_offset {base step code half} {
    expr {$base + $step * ($code - 8) - $half * $step / 2.0}
}

proc trim_fire {base step code half} {
    expr {0 > [trim_offset $base $step $code $half] ? 1 : 0}
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# BISECTION

test bisect-1.1 {positive offset to half a millivolt} -body {
    within [offset::bisect {amplifier 12.3} -100 100 0.5] 12.3 0.25
} -result 1

test bisect-1.2 {negative offset keeps its sign} -body {
    within [offset::bisect {amplifier -37.8} -100 100 0.5] -37.8 0.25
} -result 1

test bisect-1.3 {step count is fixed by range and resolution} -body {
    set ::calls 0
    offset::bisect {amplifier 12.3} -100 100 0.5
    set ::calls
} -result 9

test bisect-1.4 {offset above the range fails} -body {
    offset::bisect {amplifier 137.8} -100 100 0.5
} -returnCodes error -match glob -result {*decision is 0 at both ends*}

test bisect-1.5 {offset below the range fails} -body {
    offset::bisect {amplifier -100.2} -100 100 0.5
} -returnCodes error -match glob -result {*decision is 1 at both ends*}

test bisect-1.6 {offset just inside the upper end} -body {
    within [offset::bisect {amplifier 99.9} -100 100 0.5] 99.9 0.25
} -result 1

test bisect-1.7 {decision other than 0 or 1 fails} -body {
    offset::bisect {apply {{split} {return 0.7}}} -100 100 0.5
} -returnCodes error -match glob -result {*must be 0 or 1*}

test bisect-1.8 {too fine a resolution fails instead of running on} -body {
    offset::bisect {amplifier 1.0} -100 100 1e-9
} -returnCodes error -match glob -result {*more than 24 steps*}

test bisect-1.9 {inverted range fails} -body {
    offset::bisect {amplifier 1.0} 100 -100 0.5
} -returnCodes error -match glob -result {*low below high*}

test bisect-2.1 {lockstep amplifiers keep their own answers} -body {
    set ::calls 0
    set points [offset::bisect_all {amplifiers {-40.0 3.3 71.1}} \
        {{-100 100} {-100 100} {-100 100}} 0.5]
    list [within [lindex $points 0] -40.0 0.25] [within [lindex $points 1] 3.3 0.25] \
        [within [lindex $points 2] 71.1 0.25] $::calls
} -result {1 1 1 9}

test bisect-2.2 {one amplifier out of range names itself} -body {
    offset::bisect_all {amplifiers {-40.0 130.0 71.1}} {{-100 100} {-100 100} {-100 100}} 0.5
} -returnCodes error -match glob -result {amplifier 1: *}

test bisect-2.3 {wrong number of decisions fails} -body {
    offset::bisect_all {apply {{indices splits} {return 1}}} {{-100 100} {-100 100}} 0.5
} -returnCodes error -match glob -result {*returned 1 decisions for 2 splits*}

# TRIM SEARCH

test search-1.1 {half step rounds up where truncation would stop one code short} -body {
    offset::search {trim_fire -28.0 5.65}
} -result {code 13 cal_fail 0 trials {{8 1 1} {12 1 1} {14 1 0} {13 1 1}}}

test search-1.2 {positive offset rounds to code 3} -body {
    dict get [offset::search {trim_fire 31.0 5.65}] code
} -result 3

test search-1.3 {residual never exceeds half a step inside the range} -body {
    set worst 0.0
    for {set step 0} {$step < 200} {incr step} {
        set base [expr {-40.0 + 0.4 * $step}]
        set code [dict get [offset::search [list trim_fire $base 5.65]] code]
        set worst [expr {max($worst, abs([trim_offset $base 5.65 $code 0]))}]
    }
    expr {$worst <= 5.65 / 2.0}
} -result 1

test search-1.4 {far above the range ends at 0000 with CAL_FAIL} -body {
    set result [offset::search {trim_fire 60.0 5.65}]
    list [dict get $result code] [dict get $result cal_fail]
} -result {0 1}

test search-1.5 {0000 inside the range passes, just outside fails} -body {
    list [dict get [offset::search {trim_fire 45.0 5.65}] cal_fail] \
        [dict get [offset::search {trim_fire 47.0 5.65}] cal_fail]
} -result {0 1}

test search-1.6 {1111 inside the range passes, just outside fails} -body {
    list [dict get [offset::search {trim_fire -38.0 5.65}] cal_fail] \
        [dict get [offset::search {trim_fire -41.0 5.65}] cal_fail] \
        [dict get [offset::search {trim_fire -60.0 5.65}] cal_fail]
} -result {0 1 1}

test search-1.7 {end check fires once more with HALF low} -body {
    lindex [dict get [offset::search {trim_fire -38.0 5.65}] trials] end
} -result {15 0 0}

test search-1.8 {fire result other than 0 or 1 fails} -body {
    offset::search {apply {{code half} {return ""}}}
} -returnCodes error -match glob -result {*must return 0 or 1*}

# CURVE FIGURES

set linear {-44.1 -38.2 -32.3 -26.4 -20.5 -14.6 -8.7 -2.8 3.1 9.0 14.9 20.8 26.7 32.6 38.5 47.3}

test figures-1.1 {reach up is minus the offset at 0000} -body {
    dict get [offset::figures $linear] reach_up_mv
} -result 44.1

test figures-1.2 {reach down is the offset at 1111} -body {
    dict get [offset::figures $linear] reach_down_mv
} -result 47.3

test figures-1.3 {largest step last} -body {
    within [dict get [offset::figures $linear] step_max_mv] 8.8 1e-9
} -result 1

test figures-1.4 {largest step first} -body {
    set curve [lreplace $linear 0 0 -46.0]
    set curve [lreplace $curve end end 44.4]
    within [dict get [offset::figures $curve] step_max_mv] 7.8 1e-9
} -result 1

test figures-1.5 {a step down counts by its size} -body {
    set curve [lreplace $linear 8 8 -9.5]
    within [dict get [offset::figures $curve] step_max_mv] 18.5 1e-9
} -result 1

test figures-1.8 {mid trim offset is the mean of 0111 and 1000} -body {
    set curve [lreplace $linear 7 8 -1.0 6.0]
    within [dict get [offset::figures $curve] offset_mid_mv] 2.5 1e-9
} -result 1

test figures-1.9 {a negative mid trim offset keeps its sign} -body {
    set curve [lreplace $linear 7 8 -6.0 1.0]
    within [dict get [offset::figures $curve] offset_mid_mv] -2.5 1e-9
} -result 1

test figures-1.6 {fifteen values fail} -body {
    offset::figures [lrange $linear 1 end]
} -returnCodes error -match glob -result {*needs 16 values*}

test figures-1.7 {a value that is not a number fails} -body {
    offset::figures [lreplace $linear 3 3 nan]
} -returnCodes error -match glob -result {*not a number*}

# DECISION FROM A LOG

test log-1.1 {Q high is a 1} -body {
    offset::read_decisions [file join $cases decision_q_high.log] 1.8 1
} -result 1

test log-1.2 {QB high is a 0} -body {
    offset::read_decisions [file join $cases decision_qb_high.log] 1.8 1
} -result 0

test log-1.3 {two amplifiers in order} -body {
    offset::read_decisions [file join $cases two_amplifiers.log] 1.8 2
} -result {1 0}

test log-1.4 {missing log fails} -body {
    offset::read_decisions [file join $cases no_such.log] 1.8 1
} -returnCodes error -match glob -result {*no simulator log}

test log-1.5 {empty log fails} -body {
    offset::read_decisions [file join $cases empty.log] 1.8 1
} -returnCodes error -match glob -result {*no line for q_pre_0}

test log-1.6 {failed measure fails} -body {
    offset::read_decisions [file join $cases measure_failed.log] 1.8 1
} -returnCodes error -match glob -result {*Error: measure  q_end_0*}

test log-1.7 {simulator error fails} -body {
    offset::read_decisions [file join $cases ngspice_error.log] 1.8 1
} -returnCodes error -match glob -result {*ngspice error: Error: unknown subckt*}

test log-1.8 {aborted transient fails} -body {
    offset::read_decisions [file join $cases timestep_too_small.log] 1.8 1
} -returnCodes error -match glob -result {*Timestep too small*}

test log-1.9 {missing line fails} -body {
    offset::read_decisions [file join $cases missing_line.log] 1.8 1
} -returnCodes error -match glob -result {*no line for qb_end_0}

test log-1.10 {garbled number fails} -body {
    offset::read_decisions [file join $cases garbled_number.log] 1.8 1
} -returnCodes error -match glob -result {*q_end_0 is not a number*}

test log-1.11 {nan fails} -body {
    offset::read_decisions [file join $cases nan_value.log] 1.8 1
} -returnCodes error -match glob -result {*q_end_0 is not a number*}

test log-1.12 {both outputs high is undecided} -body {
    catch {offset::read_decisions [file join $cases undecided.log] 1.8 1} message options
    list [dict get $options -errorcode] [string match {*no full decision*} $message]
} -result {{OFFSET UNDECIDED} 1}

test log-1.13 {an output high before SAE fails} -body {
    offset::read_decisions [file join $cases not_reset.log] 1.8 1
} -returnCodes error -match glob -result {*must both be low before SAE*}

test log-1.14 {levels are judged against the supply} -body {
    set low [offset::read_decisions [file join $cases low_supply.log] 1.62 1]
    set high [catch {offset::read_decisions [file join $cases low_supply.log] 1.98 1}]
    list $low $high
} -result {1 1}

test log-1.15 {second amplifier missing fails} -body {
    offset::read_decisions [file join $cases decision_q_high.log] 1.8 2
} -returnCodes error -match glob -result {*no line for q_pre_1}

test log-1.16 {wrong port count fails even without an error line} -body {
    offset::read_decisions [file join $cases port_count.log] 1.8 1
} -returnCodes error -match glob -result {*Too many parameters for subcircuit*}

test log-1.17 {measure printed as failed fails} -body {
    offset::read_decisions [file join $cases measure_failed_value.log] 1.8 1
} -returnCodes error -match glob -result {*a measure failed: q_end_0*}

test log-1.18 {any error line fails} -body {
    offset::read_decisions [file join $cases generic_error.log] 1.8 1
} -returnCodes error -match glob -result {*ngspice error: Error: circuit not parsed.}

# DECK

set config {dir /tmp vdd 1.8 header h.spice netlist n.spice cells c.spice}

test deck-1.1 {code bits and HALF are tied C0 first} -body {
    set text [offset::slice::deck $config {{code 13 half 1 split_mv 0 drop_mv 0}} 3.0]
    regexp -line {^xslice_0 .*$} $text line
    set line
} -result {xslice_0 bl_0 blb_0 pre_b_0 iso_b_0 sae_0 0 0 vdd 0 vdd vdd vdd q_0 qb_0 vdd 0 colslice}

test deck-1.2 {positive split puts BL above BLB about the read common mode} -body {
    set text [offset::slice::deck $config {{code 8 half 0 split_mv 20 drop_mv 50}} 3.0]
    regexp -line {^vbl_0 .* \{([^ ]*)\}\)$} $text -> bl
    regexp -line {^vblb_0 .* \{([^ ]*)\}\)$} $text -> blb
    list $bl $blb
} -result {vdd-0.04 vdd-0.06}

test deck-1.3 {window sets the end sample} -body {
    set text [offset::slice::deck $config {{code 8 half 0 split_mv 0 drop_mv 50}} 3.0]
    regexp -line {^\.meas tran q_end_0 .*$} $text line
    set line
} -result {.meas tran q_end_0 find v(q_0) at=5.55n}

test deck-1.4 {code out of range fails} -body {
    offset::slice::deck $config {{code 16 half 0 split_mv 0 drop_mv 50}} 3.0
} -returnCodes error -match glob -result {*0 to 15*}

# BENCH ENVIRONMENT

proc with_environment {settings script} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $settings
    try {
        uplevel 1 $script
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
}

test setup-1.1 {missing header variable fails} -body {
    with_environment [list SIGNOFF_NETLIST [file join $cases netlist_without_colslice.spice] \
            SIGNOFF_DIR [makeDirectory setup] SIGNOFF_VDD 1.8] {
        offset::slice::setup
    }
} -returnCodes error -result {SIGNOFF_HEADER is not set}

test setup-1.2 {netlist without the slice fails} -body {
    with_environment [list SIGNOFF_HEADER [file join $cases empty.log] \
            SIGNOFF_NETLIST [file join $cases netlist_without_colslice.spice] \
            SIGNOFF_DIR [makeDirectory setup] SIGNOFF_VDD 1.8] {
        offset::slice::setup
    }
} -returnCodes error -result {SIGNOFF_NETLIST has no colslice}

test setup-1.3 {supply that is not a number fails} -body {
    with_environment [list SIGNOFF_HEADER [file join $cases empty.log] \
            SIGNOFF_NETLIST [file join $cases netlist_without_colslice.spice] \
            SIGNOFF_DIR [makeDirectory setup] SIGNOFF_VDD {}] {
        offset::slice::setup
    }
} -returnCodes error -result {SIGNOFF_VDD is not set}

cleanupTests
