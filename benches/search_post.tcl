set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts search.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {![file isfile $path]} {
        error "$path: no simulator log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set edges [search::parse_edges $text $path]
    foreach trial [search::trials $edges] {
        lassign $trial code half decision
        puts [format "firing at %04b HALF %d decided %d" $code $half $decision]
    }
    dict for {name value} [search::result $edges] {
        puts "$name = $value"
    }
}

if {[catch main message]} {
    puts stderr "search: $message"
    exit 1
}
