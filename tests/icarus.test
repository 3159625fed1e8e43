package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts icarus.tcl]
set cases [file join $here cases]

proc tally_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    icarus::tally $text
}

# LOGIC BENCH LOGS

test tally-1.1 {every case passed} -body {
    set result [tally_case logic_pass.log]
    list [dict get $result failures] [dict get $result cases]
} -result {0 {spread readback}}

test tally-1.2 {failed cases counted once each, a listed miss not at all} -body {
    set result [tally_case logic_two_fails.log]
    list [dict get $result failures] [dict keys [dict get $result failed]] [dict keys [dict get $result misses]]
} -result {2 {spread sleep_search} readback}

test tally-1.3 {first reason of a failed case kept} -body {
    dict get [tally_case logic_two_fails.log] failed spread
} -result {round 2: column 3 at 0101 instead of 0110}

test tally-1.4 {planned cases that never report are failures} -body {
    set result [tally_case logic_unreached.log]
    list [dict get $result failures] [dict get $result unreached]
} -result {2 {readback reset_search}}

test tally-1.5 {log without done fails} -body {
    tally_case logic_no_done.log
} -returnCodes error -result {simulation ended before done}

test tally-1.6 {garbled line fails} -body {
    tally_case logic_garbled.log
} -returnCodes error -result {unrecognised line: pas readback}

test tally-1.7 {result of an unplanned case fails} -body {
    tally_case logic_unplanned.log
} -returnCodes error -match glob -result {result of a case that was not planned*}

test tally-1.8 {empty log fails} -body {
    tally_case empty.log
} -returnCodes error -result {simulation ended before done}

test tally-1.9 {warnings of the model pass through, but not after done} -body {
    tally_case logic_warning.log
} -returnCodes error -result {line after done: WARNING: logic_tb.dut.warn: unknown CAL at 3925000 ns}

test tally-1.10 {warnings of the model leave the cases as they report} -body {
    set channel [open [file join $::cases logic_warning.log]]
    set lines [lrange [split [read $channel] \n] 0 end-2]
    close $channel
    set result [icarus::tally [join $lines \n]]
    list [dict get $result failures] [dict keys [dict get $result failed]] [dict get $result cases]
} -result {1 unknown_write_address {unknown_write_address readback}}

# RESET TEST LOGS

test tally-2.1 {unknown outputs summed over the checkpoints} -body {
    dict get [tally_case reset_unknown.log] unknown
} -result 15

test tally-2.2 {garbled count fails} -body {
    tally_case reset_garbled_count.log
} -returnCodes error -result {unrecognised count: unknown asserted x}

test tally-2.3 {line after done fails} -body {
    tally_case reset_after_done.log
} -returnCodes error -result {line after done: unknown released 4}

# SIMULATION

test simulate-1.1 {missing source fails} -setup {
    set dir [makeDirectory icarus_missing]
} -body {
    icarus::simulate $dir missing [list [file join $dir absent.sv]]
} -cleanup {
    removeDirectory icarus_missing
} -returnCodes error -match glob -result {missing source*absent.sv}

test simulate-1.2 {source that does not compile fails} -setup {
    set dir [makeDirectory icarus_broken]
    set source [makeFile "module broken; initial begin end endmodule oops\n" broken.sv $dir]
} -body {
    icarus::simulate $dir broken [list $source]
} -cleanup {
    removeDirectory icarus_broken
} -returnCodes error -match glob -result {iverilog failed*}

test simulate-1.3 {output of a run returned} -setup {
    set dir [makeDirectory icarus_run]
    set source [makeFile "module run; initial begin \$display(\"done\"); \$finish(0); end endmodule\n" run.sv $dir]
} -body {
    string trim [icarus::simulate $dir run [list $source]]
} -cleanup {
    removeDirectory icarus_run
} -result done

test simulate-1.4 {simulation that stops with an error fails} -setup {
    set dir [makeDirectory icarus_fatal]
    set source [makeFile "module fatal; initial \$fatal(1, \"stopped\"); endmodule\n" fatal.sv $dir]
} -body {
    icarus::simulate $dir fatal [list $source]
} -cleanup {
    removeDirectory icarus_fatal
} -returnCodes error -match glob -result {vvp failed*}

cleanupTests
