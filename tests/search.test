package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts search.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# A log as the search deck prints it, one list {code half fire accept dout} for each edge.
proc edge_log {records} {
    set text ""
    set index 1
    foreach record $records {
        lassign $record code half fire accept dout
        append text [format "code_%d = %.6e\n" $index $code]
        foreach name {half fire accept dout} value [list $half $fire $accept $dout] {
            append text [format "%s_level_%d = %.6e\n" $name $index $value]
        }
        incr index
    }
    return $text
}

# An amplifier whose threshold lies between codes 6 and 7 with HALF high: search 1000, 0100, 0110, 0111,
# then column 1 starts and fires again with column 0 left at 0110.
set good {
    {8 0 0 0 0} {8 1 0 0 0} {8 1 1 0 0} {4 1 0 1 0} {4 1 1 0 0} {6 1 0 1 1} {6 1 1 0 1}
    {7 1 0 1 1} {7 1 1 0 1} {6 1 0 1 0} {6 1 0 0 0} {6 1 1 0 0} {6 1 0 1 1}
}

test search-1.1 {known search leaves code 6 and sees the change to code 7} -body {
    search::result [search::parse_edges [edge_log $good]]
} -result {search_code 6 firings 5 decision_at_code 1 decision_at_next 0 decision_changes 1}

test search-1.2 {the firings in order, with the decision that follows each} -body {
    search::trials [search::parse_edges [edge_log $good]]
} -result {{8 1 0} {4 1 1} {6 1 1} {7 1 0} {6 1 1}}

test search-1.3 {a decision in the wrong sense is no change} -body {
    set reversed [lmap record $good {lassign $record c h f a d; list $c $h $f $a [expr {$a ? !$d : $d}]}]
    dict get [search::result [search::parse_edges [edge_log $reversed]]] decision_changes
} -result 0

test search-1.4 {a refused firing is left out, and the repeated one counts} -body {
    set refused [linsert $good 6 {6 1 1 0 0} {6 1 0 0 0}]
    search::trials [search::parse_edges [edge_log $refused]]
} -result {{8 1 0} {4 1 1} {6 1 1} {7 1 0} {6 1 1}}

test search-1.5 {the latest firing at a code stands, whichever order they came in} -body {
    set first [concat [lrange $good 0 end-1] {{6 1 1 0 1} {6 1 0 1 0}}]
    set second [concat [lrange $good 0 end-1] {{6 1 1 0 0} {6 1 0 1 1}}]
    list [dict get [search::result [search::parse_edges [edge_log $first]]] decision_at_code] \
        [dict get [search::result [search::parse_edges [edge_log $second]]] decision_at_code]
} -result {0 1}

test search-1.6 {HALF low firings do not stand for HALF high} -body {
    set low [lmap record $good {lassign $record c h f a d; list $c 0 $f $a $d}]
    search::result [search::parse_edges [edge_log $low]]
} -returnCodes error -result {no accepted firing at code 6 with HALF high}

# BAD LOGS
test search-2.1 {an empty log fails} -body {
    search::parse_edges ""
} -returnCodes error -result {log: fewer than two edge records}

test search-2.2 {an edge with a missing line fails} -body {
    search::parse_edges [read_case search_missing_line.log]
} -returnCodes error -result {log: edge 2 has no accept}

test search-2.3 {a garbled level fails} -body {
    search::parse_edges [read_case search_garbled.log]
} -returnCodes error -result {log: dout at edge 1 is not a whole number: "1.0e+0x"}

test search-2.4 {a failed measure fails} -body {
    search::parse_edges "code_1 = 8\nhalf_1 = failed\n"
} -returnCodes error -result {log: half_1 = failed}

test search-2.5 {a code outside four bits fails} -body {
    search::parse_edges [edge_log {{16 1 0 0 0} {8 1 0 0 0}}]
} -returnCodes error -result {log: code at edge 1 must be 0 to 15, got 16}

cleanupTests
