package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts model.tcl]
set cases [file join $here cases]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Decision times of an amplifier with t_0 = 0.2 ns and tau = 0.07 ns at a swing of 1800 mV.
proc ideal_points {splits} {
    lmap split $splits {list $split [expr {0.2 + 0.07 * log(1800.0 / $split)}]}
}

# DECISION FIT

test fit-1.1 {known amplifier gives back its tau} -body {
    within [dict get [model::fit_decision [ideal_points {50 150 450}] 1800] tau_ns] 0.07 1e-9
} -result 1

test fit-1.2 {known amplifier gives back its t_0} -body {
    within [dict get [model::fit_decision [ideal_points {50 150 450}] 1800] t0_ns] 0.2 1e-9
} -result 1

test fit-1.3 {point order does not matter} -body {
    within [dict get [model::fit_decision [ideal_points {450 50 150}] 1800] tau_ns] 0.07 1e-9
} -result 1

test fit-1.4 {t_0 follows the stated swing} -body {
    # At a swing of 900 mV the same times give t_0 higher by tau ln 2.
    within [dict get [model::fit_decision [ideal_points {50 150 450}] 900] t0_ns] [expr {0.2 + 0.07 * log(2)}] 1e-9
} -result 1

test fit-1.5 {splits paired with the wrong times fail} -body {
    set points [ideal_points {50 150 450}]
    set swapped [list [list 50 [lindex $points 2 1]] [lindex $points 1] [list 450 [lindex $points 0 1]]]
    model::fit_decision $swapped 1800
} -returnCodes error -match glob -result {*does not fall with the split*}

test fit-1.7 {residual of a curve off the equation is reported} -body {
    set points [ideal_points {50 150 450}]
    lset points 1 1 [expr {[lindex $points 1 1] + 0.03}]
    expr {[dict get [model::fit_decision $points 1800] residual_ns] > 0.015}
} -result 1

test fit-2.1 {two splits are too few} -body {
    model::fit_decision [ideal_points {50 450}] 1800
} -returnCodes error -match glob -result {*needs three splits*}

test fit-2.2 {a zero split fails} -body {
    model::fit_decision {{0 0.5} {150 0.4} {450 0.3}} 1800
} -returnCodes error -match glob -result {*positive split*}

test fit-2.3 {a garbled time fails} -body {
    model::fit_decision {{50 0.5} {150 0.4x} {450 0.3}} 1800
} -returnCodes error -match glob -result {*not a number*}

test fit-2.4 {equal splits fail} -body {
    model::fit_decision {{150 0.5} {150 0.4} {150 0.3}} 1800
} -returnCodes error -match glob -result {*distinct splits*}

test fit-2.5 {a missing swing fails} -body {
    model::fit_decision [ideal_points {50 150 450}] {}
} -returnCodes error -match glob -result {*swing must be*}

# ERROR PERCENTAGE

test error-1.1 {slow model is positive} -body {
    within [model::error_pct 1.1 1.0] 10.0 1e-9
} -result 1

test error-1.2 {fast model is negative} -body {
    within [model::error_pct 0.9 1.0] -10.0 1e-9
} -result 1

test error-1.3 {error is taken against the transistors} -body {
    within [model::error_pct 1.0 1.1] [expr {-100.0 / 11.0}] 1e-9
} -result 1

test error-2.1 {zero transistor time fails} -body {
    model::error_pct 1.0 0
} -returnCodes error -match glob -result {*must be positive*}

test error-2.2 {garbled model time fails} -body {
    model::error_pct nan 1.6
} -returnCodes error -match glob -result {*not a number*}

# FIGURES FROM LOGS

test figures-1.1 {measures with trig and targ are read} -body {
    set figures [model::read_figures [file join $cases model_sense.log] {t_sae_3 sl_3 slb_3 t_decide_3}]
    list [dict get $figures t_sae_3] [dict get $figures slb_3] [dict get $figures t_decide_3]
} -result {8.707e-10 1.71464 4.042e-10}

test figures-1.2 {testbench figures are read} -body {
    set figures [model::read_figures [file join $cases model_tb.log] {access_ns decision_code0 decision_code8 failures}]
    list [dict get $figures access_ns] [dict get $figures decision_code0] [dict get $figures decision_code8] [dict get $figures failures]
} -result {1.566 1.0 0.0 0.0}

test figures-2.1 {missing line fails} -body {
    model::read_figures [file join $cases model_missing.log] {t_sae_3 sl_3 slb_3}
} -returnCodes error -match glob -result {*no line for slb_3}

test figures-2.2 {garbled number fails} -body {
    model::read_figures [file join $cases model_garbled.log] {t_sae_3 sl_3}
} -returnCodes error -match glob -result {*sl_3 is not a number*}

test figures-2.3 {failed measure fails} -body {
    model::read_figures [file join $cases model_failed.log] {t_sae_3}
} -returnCodes error -match glob -result {*a measure failed*}

test figures-2.4 {a figure printed twice fails} -body {
    model::read_figures [file join $cases model_twice.log] {access_ns}
} -returnCodes error -match glob -result {*more than one line for access_ns}

test figures-2.5 {simulator error fails even with the figure present} -body {
    model::read_figures [file join $cases model_ngspice_error.log] {access_ns}
} -returnCodes error -match glob -result {*simulator error*}

test figures-2.6 {testbench time-out fails} -body {
    model::read_figures [file join $cases model_tb_timeout.log] {access_ns}
} -returnCodes error -match glob -result {*time-out*}

test figures-2.7 {empty log fails} -body {
    model::read_figures [file join $cases empty.log] {access_ns}
} -returnCodes error -match glob -result {*no line for access_ns}

test figures-2.8 {absent log fails} -body {
    model::read_figures [file join $cases no_such.log] {access_ns}
} -returnCodes error -match glob -result {*no log}

# DECISIONS

test decisions-1.1 {equal decisions give no mismatch} -body {
    model::compare_decisions {0 1 8 0 15 0} {0 1 8 0 15 0}
} -result {}

test decisions-1.2 {a differing code is named} -body {
    model::compare_decisions {0 1 8 1 15 0} {0 1 8 0 15 0}
} -result 8

test decisions-1.3 {mismatches are found in both orders} -body {
    list [model::compare_decisions {0 0 8 0 15 1} {0 1 8 0 15 0}] \
        [model::compare_decisions {0 1 8 0 15 0} {0 0 8 0 15 1}]
} -result {{0 15} {0 15}}

test decisions-1.4 {dict order does not matter} -body {
    model::compare_decisions {15 0 0 1 8 0} {0 1 8 0 15 0}
} -result {}

test decisions-2.1 {a missing code fails} -body {
    model::compare_decisions {0 1 8 0} {0 1 8 0 15 0}
} -returnCodes error -match glob -result {*differ}

test decisions-2.2 {an unknown decision fails} -body {
    model::compare_decisions {0 1 8 x 15 0} {0 1 8 0 15 0}
} -returnCodes error -match glob -result {*must be 0 or 1*}

test decisions-2.3 {no decisions fail} -body {
    model::compare_decisions {} {}
} -returnCodes error -match glob -result {*no decisions*}

# WORST CASES

test worst-1.1 {largest in both orders} -body {
    list [model::largest {0.87 0.81}] [model::largest {0.81 0.87}]
} -result {0.87 0.87}

test worst-1.2 {smallest in both orders} -body {
    list [model::smallest {396.6 412.3}] [model::smallest {412.3 396.6}]
} -result {396.6 396.6}

test worst-2.1 {no values fail} -body {
    model::largest {}
} -returnCodes error -match glob -result {*no values*}

test worst-2.2 {a garbled value fails} -body {
    model::smallest {396.6 4l2.3}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
