package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Commands that make would run for a target in a clean tree, without running them
proc dry_run {target} {
    exec make -C $::root -n -B --no-print-directory $target 2>@1
}

proc first_line {text pattern} {
    set index 0
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {return $index}
        incr index
    }
    return -1
}

# Every layout that a configuration in signoff/ extracts
proc configured_layouts {} {
    set paths {}
    foreach config [glob -directory [file join $::root signoff] *.toml] {
        set channel [open $config r]
        set text [read $channel]
        close $channel
        set cells {}
        regexp -line {^\s*cells\s*=\s*\[(.*)\]} $text -> cells
        foreach line [split $text \n] {
            if {![regexp {^\s*layout\s*=\s*"([^"]+)"} $line -> path]} continue
            if {[string first "{cell}" $path] < 0} {
                lappend paths $path
                continue
            }
            foreach cell [regexp -all -inline {[A-Za-z0-9_]+} $cells] {
                lappend paths [string map [list "{cell}" $cell] $path]
            }
        }
    }
    lsort -unique $paths
}

test make-1.1 {the default target draws the layout before its first testbench} -body {
    set commands [dry_run all]
    set drawn [first_line $commands "magic *colslice.tcl*"]
    set bench [first_line $commands "signoff run * --only spec *"]
    list [expr {$drawn >= 0}] [expr {$bench >= 0}] [expr {$drawn < $bench}]
} -result {1 1 1}

test make-1.2 {the default target makes every layout that a configuration extracts} -body {
    set commands [dry_run all]
    set missing {}
    foreach path [configured_layouts] {
        set checked 0
        foreach line [split $commands \n] {
            if {[string match "*test -s*" $line] && [string first $path $line] >= 0} {set checked 1}
        }
        if {!$checked} {lappend missing $path}
    }
    list [llength [configured_layouts]] $missing
} -match regexp -result {^[1-9]\d* \{\}$}

test make-1.3 {the signoff target runs every configuration once with a job count} -body {
    set commands [dry_run signoff]
    set configs [lsearch -all -inline -not [glob -tails -directory [file join $::root signoff] *.toml] *.limits.toml]
    set runs {}
    foreach config $configs {
        lappend runs [regexp -all -line -- "^signoff run -j \[1-9\]\\d* signoff/$config\$" $commands]
    }
    list [llength $configs] [lsort -unique $runs]
} -match regexp -result {^[1-9]\d* 1$}

test make-1.5 {the default target judges the macro's rows by signoff's own verdict, without a filter} -body {
    set commands [dry_run all]
    set runs [lsearch -all -inline -glob [split $commands \n] "signoff run *"]
    list [llength $runs] [regexp {^signoff run -j [1-9]\d* --only spec --out \S+ signoff/bazot.toml$} [lindex $runs 0]] \
        [regexp {[|;&]} [lindex $runs 0]]
} -result {1 1 0}

test make-1.4 {the default target and the macro's signoff run merge the slice before they simulate it} -body {
    set order {}
    foreach {target pattern} {all "signoff run * signoff/bazot.toml" signoff "signoff run * signoff/bazot.toml"} {
        set commands [dry_run $target]
        set merge [first_line $commands "tclsh scripts/merge_fingers.tcl build/extracted/colslice.spice *"]
        set extract [first_line $commands "signoff extract signoff/colslice.toml colslice"]
        set simulation [first_line $commands $pattern]
        lappend order [expr {$extract >= 0 && $extract < $merge && $merge < $simulation}]
    }
    return $order
} -result {1 1}

cleanupTests
