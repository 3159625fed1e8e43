set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]

proc main {root} {
    set output [icarus::simulate $::env(SIGNOFF_DIR) reset [list \
        [file join $root benches reset_tb.sv] \
        [file join $root rtl bazot_trim.sv]]]
    set result [icarus::tally $output]

    if {[dict get $result failures] > 0} {
        error "checkpoints not reached: [dict get $result unreached] [dict keys [dict get $result failed]]"
    }
    puts "unknown_outputs = [dict get $result unknown]"
}

if {[catch {main $root} message]} {
    puts stderr "reset: $message"
    exit 1
}
