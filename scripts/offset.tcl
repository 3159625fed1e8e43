package require Tcl 8.6

namespace eval ::offset {
    namespace export bisect bisect_all search figures parse_decisions read_decisions
    variable code_bits 4
}

# BISECTION

# Each amplifier has its own range {low high} in mV. The decision command is called with a list of
# amplifier indices and a list of splits, and returns one decision per index (Q = 1 above the offset).
# All amplifiers move in lockstep, so a caller may serve a whole step with one simulation.
proc ::offset::bisect_all {decide ranges resolution {max_steps 24}} {
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "bisection resolution must be a positive number, got \"$resolution\""
    }
    if {[llength $ranges] == 0} {
        error "bisection needs at least one range"
    }

    set lows {}
    set highs {}
    set widest 0.0
    foreach range $ranges {
        if {[llength $range] != 2} {
            error "bisection range must be {low high}, got \"$range\""
        }
        lassign $range low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
            error "bisection range must have low below high, got \"$range\""
        }
        lappend lows [expr {double($low)}]
        lappend highs [expr {double($high)}]
        set widest [expr {max($widest, $high - $low)}]
    }

    # step count
    set steps 0
    set width $widest
    while {$width > $resolution} {
        set width [expr {$width / 2.0}]
        incr steps
        if {$steps > $max_steps} {
            error "bisection would need more than $max_steps steps to reach $resolution mV"
        }
    }

    set count [llength $ranges]
    set indices [lsearch -all [lrepeat $count x] x]
    set low_seen [lrepeat $count 0]
    set high_seen [lrepeat $count 0]

    for {set step 0} {$step < $steps} {incr step} {
        set splits {}
        foreach low $lows high $highs {
            lappend splits [expr {($low + $high) / 2.0}]
        }
        set decisions [Decide $decide $indices $splits]
        foreach index $indices split $splits decision $decisions {
            if {$decision} {
                lset highs $index $split
                lset high_seen $index 1
            } else {
                lset lows $index $split
                lset low_seen $index 1
            }
        }
    }

    # An end that no step has decided is fired once, so a curve that never crosses
    # inside the range fails instead of returning the end.
    set check_indices {}
    set check_splits {}
    set check_wanted {}
    foreach index $indices low $lows high $highs seen_low $low_seen seen_high $high_seen {
        if {!$seen_low} {
            lappend check_indices $index
            lappend check_splits $low
            lappend check_wanted 0
        } elseif {!$seen_high} {
            lappend check_indices $index
            lappend check_splits $high
            lappend check_wanted 1
        }
    }
    if {[llength $check_indices] > 0} {
        set decisions [Decide $decide $check_indices $check_splits]
        foreach index $check_indices split $check_splits wanted $check_wanted decision $decisions {
            if {$decision != $wanted} {
                set range [lindex $ranges $index]
                error "amplifier $index: decision is $decision at both ends of \[[join $range {, }]\] mV, no switching point inside"
            }
        }
    }

    set points {}
    foreach low $lows high $highs {
        lappend points [expr {($low + $high) / 2.0}]
    }
    return $points
}

proc ::offset::bisect {decide low high resolution {max_steps 24}} {
    set single [list apply {{decide indices splits} {
        list [Decide $decide {} [lindex $splits 0]]
    } ::offset} $decide]
    lindex [bisect_all $single [list [list $low $high]] $resolution $max_steps] 0
}

# Call a decision command and insist on one 0 or 1 per split. With no indices the command
# is called with the split alone.
proc ::offset::Decide {decide indices splits} {
    if {[llength $indices] == 0} {
        set decisions [list [uplevel #0 [list {*}$decide $splits]]]
    } else {
        set decisions [uplevel #0 [list {*}$decide $indices $splits]]
    }
    if {[llength $decisions] != [llength $splits]} {
        error "decision command returned [llength $decisions] decisions for [llength $splits] splits"
    }
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "decision must be 0 or 1, got \"$decision\""
        }
    }
    return $decisions
}

# TRIM SEARCH

# MSB-first search at zero split. The fire command gets a code and the HALF level and returns Q.
# Q = 1 means the offset at that code is still below zero, so the trial bit is kept.
proc ::offset::search {fire} {
    variable code_bits
    set full [expr {(1 << $code_bits) - 1}]
    set code 0
    set trials {}
    for {set bit [expr {$code_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set q [Fire $fire $trial 1]
        lappend trials [list $trial 1 $q]
        if {$q} {
            set code $trial
        }
    }

    # end check
    # The refire runs with HALF low. With HALF high a refire at 1111 only repeats the last
    # trial, which kept the bit, so every column that ends there would be flagged.
    set cal_fail 0
    if {$code == 0 || $code == $full} {
        set q [Fire $fire $code 0]
        lappend trials [list $code 0 $q]
        if {($code == 0 && !$q) || ($code == $full && $q)} {
            set cal_fail 1
        }
    }
    dict create code $code cal_fail $cal_fail trials $trials
}

proc ::offset::Fire {fire code half} {
    set q [uplevel #0 [list {*}$fire $code $half]]
    if {$q ne "0" && $q ne "1"} {
        error "fire at code $code must return 0 or 1, got \"$q\""
    }
    return $q
}

# CURVE FIGURES

proc ::offset::figures {curve} {
    variable code_bits
    set codes [expr {1 << $code_bits}]
    if {[llength $curve] != $codes} {
        error "offset curve needs $codes values, got [llength $curve]"
    }
    foreach value $curve {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "offset curve value is not a number: \"$value\""
        }
    }

    set step_max 0.0
    for {set code 0} {$code < $codes - 1} {incr code} {
        set step [expr {abs([lindex $curve $code+1] - [lindex $curve $code])}]
        set step_max [expr {max($step_max, $step)}]
    }
    # Mid trim lies half-way between 0111 and 1000, where a balanced slice has no offset.
    set middle [expr {$codes / 2}]
    set offset_mid [expr {([lindex $curve $middle-1] + [lindex $curve $middle]) / 2.0}]
    dict create \
        reach_down_mv [expr {double([lindex $curve end])}] \
        reach_up_mv [expr {-double([lindex $curve 0])}] \
        step_max_mv $step_max \
        offset_mid_mv $offset_mid
}

# DECISION FROM A LOG

# The deck measures Q and QB of every amplifier i just before SAE (q_pre_i, qb_pre_i) and at
# the end (q_end_i, qb_end_i). Both outputs must be low before SAE and exactly one high at the end.
proc ::offset::parse_decisions {text vdd count {source log}} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$source: supply must be a positive number, got \"$vdd\""
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$source: amplifier count must be a positive integer, got \"$count\""
    }

    set error_pattern {^\s*((error|fatal)\y|.*simulation\(s\) aborted|.*interrupted due to error|.*timestep too small|.*no such command|.*unable to open|.*undefined parameter|.*unknown subckt|.*could not find|.*too (few|many) parameters for subcircuit)}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?meas(ure)?\s.*failed} $line] || [regexp -nocase {^\s*\w+\s*=\s*failed\s*$} $line]} {
            error "$source: a measure failed: [string trim $line]"
        }
        if {[regexp -nocase $error_pattern $line]} {
            error "$source: ngspice error: [string trim $line]"
        }
    }

    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set decisions {}
    for {set index 0} {$index < $count} {incr index} {
        set levels {}
        foreach name {q_pre qb_pre q_end qb_end} {
            set found [regexp -all -inline -line -nocase "^\\s*${name}_$index\\s*=\\s*(\\S*)\\s*\$" $text]
            if {[llength $found] == 0} {
                error "$source: no line for ${name}_$index"
            }
            if {[llength $found] > 2} {
                error "$source: more than one line for ${name}_$index"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$source: ${name}_$index is not a number: \"$value\""
            }
            dict set levels $name $value
        }

        dict with levels {}
        if {$q_pre > $low || $qb_pre > $low} {
            error "$source: amplifier $index: Q and QB must both be low before SAE, got $q_pre and $qb_pre V"
        }
        if {$q_end > $high && $qb_end < $low} {
            lappend decisions 1
        } elseif {$qb_end > $high && $q_end < $low} {
            lappend decisions 0
        } else {
            return -code error -errorcode {OFFSET UNDECIDED} \
                "$source: amplifier $index: no full decision, Q = $q_end V and QB = $qb_end V at the end"
        }
    }
    return $decisions
}

proc ::offset::read_decisions {path vdd count} {
    if {![file isfile $path]} {
        error "$path: no simulator log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse_decisions $text $vdd $count $path
}

# SLICE BENCH

namespace eval ::offset::slice {
    variable precharge_end 1.0                   ;# ns, PRE_B input starts to rise
    variable iso_close 1.2                       ;# ns, ISO_B input starts to fall
    variable split_start 1.2                     ;# ns, bitline sources leave the precharge level
    variable iso_open 2.5                        ;# ns, ISO_B input starts to rise
    variable sae_rise 2.55                       ;# ns, one gate after ISO_B
    variable sample_pre 2.5                      ;# ns, both outputs still low
    variable windows {3.0 12.0}                  ;# ns from SAE to the sample, first try and retry
    variable time_step 0.02                      ;# ns
    variable edge 0.1                            ;# ns
    variable bitline_ff 14                       ;# sixteen cell drains and the wire
    variable source_length 20                    ;# um of 1 um poly, about 1 kohm
    variable kit_cells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__lpflow_inputiso0p_1}
    variable run_count 0
}

# Read the environment that signoff gives a command bench and copy the kit cells that
# the deck needs and the netlist lacks into the run folder.
proc ::offset::slice::setup {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} {
            error "$name: no file $::env($name)"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir

    set channel [open $::env(SIGNOFF_NETLIST) r]
    set netlist [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+colslice\s} $netlist]} {
        error "SIGNOFF_NETLIST has no colslice"
    }

    variable kit_cells
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set kit [read $channel]
    close $channel
    set cells_text ""
    foreach cell $kit_cells {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
            continue
        }
        if {![regexp -lineanchor "^\\.subckt $cell .*?^\\.ends\\M\[^\n\]*" $kit body]} {
            error "$library: no subcircuit $cell"
        }
        append cells_text $body \n\n
    }
    set cells [file join $dir kit_cells.spice]
    set channel [open $cells w]
    puts -nonewline $channel "* kit cells for the offset decks\n$cells_text"
    close $channel

    dict create dir $dir vdd $vdd header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] cells $cells
}

# One copy of slice, drivers and loads per amplifier. An amplifier is a dict of code (0..15),
# half (0 or 1), split_mv (BL - BLB) and drop_mv (common mode below the precharge level).
proc ::offset::slice::deck {config amplifiers window} {
    variable precharge_end
    variable iso_close
    variable split_start
    variable iso_open
    variable sae_rise
    variable sample_pre
    variable time_step
    variable edge
    variable bitline_ff
    variable source_length

    set lines [list "* colslice offset decision" \
        ".include \"[dict get $config header]\"" \
        ".include \"[dict get $config netlist]\"" \
        ".include \"[dict get $config cells]\"" \
        "" "vsupply vdd 0 {vdd}" ""]

    set sample_end [expr {$sae_rise + $window}]
    set stop [expr {$sample_end + 0.05}]
    set saved {}
    for {set i 0} {$i < [llength $amplifiers]} {incr i} {
        set amplifier [lindex $amplifiers $i]
        set code [dict get $amplifier code]
        set half [dict get $amplifier half]
        set split [dict get $amplifier split_mv]
        set drop [dict get $amplifier drop_mv]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim code must be 0 to 15, got \"$code\""
        }
        if {$half ne "0" && $half ne "1"} {
            error "HALF must be 0 or 1, got \"$half\""
        }
        foreach value [list $split $drop] {
            if {![string is double -strict $value]} {
                error "split and drop must be numbers in mV, got \"$value\""
            }
        }
        set ties {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend ties [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
        }
        lappend ties [expr {$half ? "vdd" : "0"}]
        set bl_level [format {{vdd-%.6g}} [expr {($drop - $split / 2.0) * 1e-3}]]
        set blb_level [format {{vdd-%.6g}} [expr {($drop + $split / 2.0) * 1e-3}]]
        set split_end [expr {$split_start + $edge}]

        lappend lines "* AMPLIFIER $i"
        lappend lines "vpre_$i pre_in_$i 0 pwl(0 0 ${precharge_end}n 0 [expr {$precharge_end + $edge}]n {vdd})"
        lappend lines "viso_$i iso_in_$i 0 pwl(0 {vdd} ${iso_close}n {vdd} [expr {$iso_close + $edge}]n 0 ${iso_open}n 0 [expr {$iso_open + $edge}]n {vdd})"
        lappend lines "vsae_$i sae_in_$i 0 pwl(0 0 ${sae_rise}n 0 [expr {$sae_rise + $edge}]n {vdd})"
        lappend lines "xpre_$i pre_in_$i 0 0 vdd vdd pre_b_$i sky130_fd_sc_hd__buf_2"
        lappend lines "xiso_$i iso_in_$i 0 0 vdd vdd iso_b_$i sky130_fd_sc_hd__buf_2"
        lappend lines "xsae_$i sae_in_$i 0 0 vdd vdd sae_$i sky130_fd_sc_hd__buf_2"
        lappend lines "vbl_$i bl_src_$i 0 pwl(0 {vdd} ${split_start}n {vdd} ${split_end}n $bl_level)"
        lappend lines "vblb_$i blb_src_$i 0 pwl(0 {vdd} ${split_start}n {vdd} ${split_end}n $blb_level)"
        lappend lines "xrbl_$i bl_src_$i bl_$i sky130_fd_pr__res_generic_po w=1 l=$source_length"
        lappend lines "xrblb_$i blb_src_$i blb_$i sky130_fd_pr__res_generic_po w=1 l=$source_length"
        lappend lines "cbl_$i bl_$i 0 ${bitline_ff}f"
        lappend lines "cblb_$i blb_$i 0 ${bitline_ff}f"
        lappend lines "xslice_$i bl_$i blb_$i pre_b_$i iso_b_$i sae_$i 0 0 [join $ties] q_$i qb_$i vdd 0 colslice"
        lappend lines "xload_q_$i q_$i 0 0 0 vdd vdd q_out_$i sky130_fd_sc_hd__lpflow_inputiso0p_1"
        lappend lines "xload_qb_$i qb_$i 0 0 0 vdd vdd qb_out_$i sky130_fd_sc_hd__lpflow_inputiso0p_1"
        lappend lines ".meas tran q_pre_$i find v(q_$i) at=${sample_pre}n"
        lappend lines ".meas tran qb_pre_$i find v(qb_$i) at=${sample_pre}n"
        lappend lines ".meas tran q_end_$i find v(q_$i) at=${sample_end}n"
        lappend lines ".meas tran qb_end_$i find v(qb_$i) at=${sample_end}n"
        lappend lines ""
        lappend saved v(q_$i) v(qb_$i)
    }

    # A 20 ps step at the default reltol moved a switching point by more than 1 mV.
    lappend lines ".option noinit reltol=1e-4" ".save [join $saved]" ".tran ${time_step}n ${stop}n" \
        ".control" "set num_threads=1" ".endc" ".end"
    join $lines \n
}

# Simulate one amplifier and return its decision. Near its switching point the latch can
# stay between the rails for nanoseconds, so an undecided run is repeated once with a
# longer window before it counts as a failure.
proc ::offset::slice::decide {config amplifier} {
    variable run_count
    variable windows
    set where [format "code %d HALF %d split %.4f mV" [dict get $amplifier code] \
        [dict get $amplifier half] [dict get $amplifier split_mv]]
    foreach window $windows {
        incr run_count
        set stem [file join [dict get $config dir] [format decision_%04d $run_count]]
        set channel [open $stem.sp w]
        puts $channel [deck $config [list $amplifier] $window]
        close $channel

        if {[catch {exec stdbuf -oL ngspice -b $stem.sp >& $stem.log} message]} {
            error "$where: ngspice failed on $stem.sp: $message"
        }
        try {
            return [lindex [::offset::read_decisions $stem.log [dict get $config vdd] 1] 0]
        } trap {OFFSET UNDECIDED} message {
            set undecided $message
        } on error message {
            error "$where: $message"
        }
    }
    error "$where: $undecided"
}

package provide offset 1.0
