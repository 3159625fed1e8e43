set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]

proc main {root} {
    set output [icarus::simulate $::env(SIGNOFF_DIR) logic [list \
        [file join $root benches logic_tb.sv] \
        [file join $root rtl bazot_model.sv] \
        [file join $root rtl bazot_trim.sv]]]
    set result [icarus::tally $output]

    dict for {name reason} [dict get $result misses] {
        puts "listed miss $name: $reason"
    }
    dict for {name reason} [dict get $result failed] {
        puts "failed $name: $reason"
    }
    foreach name [dict get $result unreached] {
        puts "failed $name: never reached its check"
    }
    puts "cases = [llength [dict get $result cases]]"
    puts "failures = [dict get $result failures]"
}

if {[catch {main $root} message]} {
    puts stderr "logic: $message"
    exit 1
}
