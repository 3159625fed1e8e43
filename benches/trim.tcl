set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset.tcl]

set span_mv 100.0                ;# bisection range is plus and minus this
set drop_mv 50.0                 ;# read common mode below the precharge level
set resolution_mv 0.5
set mid_code 8

# One slice per deck. Every deck of a sample has the same devices in the same order, so each
# ngspice run draws the same mismatch from the seed in the header.
proc decide_split {config code drop split} {
    offset::slice::decide $config [dict create code $code half 0 split_mv $split drop_mv $drop]
}

# The search fires with the bitlines equalized at the precharge level, as in the macro.
proc fire {config code half} {
    offset::slice::decide $config [dict create code $code half $half split_mv 0 drop_mv 0]
}

proc main {} {
    global span_mv drop_mv resolution_mv mid_code
    set config [offset::slice::setup]

    set untrimmed [offset::bisect [list decide_split $config $mid_code $drop_mv] \
        [expr {-$span_mv}] $span_mv $resolution_mv]
    puts [format "offset_untrimmed_mv = %.3f" $untrimmed]

    set result [offset::search [list fire $config]]
    set code [dict get $result code]
    set channel [open [file join [dict get $config dir] search.txt] w]
    foreach trial [dict get $result trials] {
        lassign $trial trial_code half q
        puts $channel [format "code %2d (%s) HALF %d Q %d" $trial_code \
            [format %04b $trial_code] $half $q]
    }
    close $channel
    puts "trim_code = $code"
    puts "cal_fail = [dict get $result cal_fail]"

    set trimmed [offset::bisect [list decide_split $config $code $drop_mv] \
        [expr {-$span_mv}] $span_mv $resolution_mv]
    puts [format "offset_trimmed_mv = %.3f" $trimmed]
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
