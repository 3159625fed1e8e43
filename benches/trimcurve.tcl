set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset.tcl]

set span_mv 100.0                ;# bisection range is plus and minus this
set drop_mv 50.0                 ;# read common mode below the precharge level
set resolution_mv 0.1                ;# the mid trim offset is held to 0.6 mV

proc decide_codes {config drop codes splits} {
    set decisions {}
    foreach code $codes split $splits {
        lappend decisions [offset::slice::decide $config \
            [dict create code $code half 0 split_mv $split drop_mv $drop]]
    }
    return $decisions
}

proc main {} {
    global span_mv drop_mv resolution_mv
    set config [offset::slice::setup]
    set ranges [lrepeat 16 [list [expr {-$span_mv}] $span_mv]]
    set curve [offset::bisect_all [list decide_codes $config $drop_mv] $ranges $resolution_mv]

    set code 0
    foreach value $curve {
        puts [format "offset_code%d_mv = %.3f" $code $value]
        incr code
    }
    dict for {name value} [offset::figures $curve] {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "trimcurve: $message"
    exit 1
}
