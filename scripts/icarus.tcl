namespace eval icarus {}

# SIMULATION
# The kit's clock gate is compiled from its functional model, read where the PDK installs it.
proc icarus::simulate {dir name sources} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach path [concat $sources [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]] {
        if {![file readable $path]} {
            error "missing source $path"
        }
        lappend files $path
    }

    set image [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -o $image {*}$files 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]

    set channel [open [file join $dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "vvp failed: [lindex [split $output \n] end]"
    }
    return $output
}

# RESULTS
# Each line of a testbench is "plan CASE", "pass CASE", "fail CASE REASON", "miss CASE REASON",
# "unknown CASE COUNT", "note ...", "done", or a warning of the model ("WARNING: ..."). A case that is
# planned and never reports counts as a failure, and a log without "done" did not finish.
proc icarus::tally {output} {
    set planned {}
    set reported {}
    set failed {}
    set misses {}
    set unknown 0
    set done 0

    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$done} {
            error "line after done: $line"
        }
        if {[string match "WARNING: *" $line]} continue
        if {$line eq "done"} {
            set done 1
            continue
        }
        if {![regexp {^(plan|pass|fail|miss|unknown|note)\s+(\S+)\s*(.*)$} $line -> kind name rest]} {
            error "unrecognised line: $line"
        }
        if {$kind eq "note"} continue
        if {$kind eq "plan"} {
            if {$name in $planned} {
                error "case $name planned twice"
            }
            lappend planned $name
            continue
        }
        if {$name ni $planned} {
            error "result of a case that was not planned: $line"
        }
        dict set reported $name 1

        switch $kind {
            pass {
                if {$rest ne ""} {
                    error "unrecognised line: $line"
                }
            }
            fail {
                if {![dict exists $failed $name]} {
                    dict set failed $name $rest
                }
            }
            miss {
                if {![dict exists $misses $name]} {
                    dict set misses $name $rest
                }
            }
            unknown {
                if {![string is digit -strict $rest]} {
                    error "unrecognised count: $line"
                }
                incr unknown [scan $rest %d]
            }
        }
    }

    if {!$done} {
        error "simulation ended before done"
    }
    if {[llength $planned] == 0} {
        error "no cases planned"
    }

    set unreached {}
    foreach name $planned {
        if {![dict exists $reported $name]} {
            lappend unreached $name
        }
    }
    dict create cases $planned failed $failed misses $misses unreached $unreached \
        failures [expr {[dict size $failed] + [llength $unreached]}] unknown $unknown
}
