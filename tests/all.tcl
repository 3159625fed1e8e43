set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, so one that fails to load cannot hide the others.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    if {[regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total file_passed skipped file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
        if {$status && $file_failed == 0} {
            puts "$name: exited with an error after its tests"
            incr failed
        }
    } else {
        puts "$name: did not load or did not finish"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files in $here"
    incr failed
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
