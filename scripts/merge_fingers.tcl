namespace eval fingers {
    # Each of these divides its mismatch term by sqrt(l*w*mult) and uses mult for nothing else.
    variable models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    variable junctions {ad as pd ps}
}

proc fingers::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DEVICE LINE
# A kit transistor as {name drain gate source bulk model parameters}, with its parameters as a dict of numbers.
proc fingers::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} { error "device line with too few fields: $line" }
    lassign $words name drain gate source bulk model
    if {[string tolower $model] ni $models} {
        error "$name: $model is not a transistor that is known to scale its mismatch with mult"
    }

    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]\w*)=(.+)$} $word -> key value]} {
            error "$name: garbled parameter \"$word\""
        }
        set key [string tolower $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$name: $key is not a number: \"$value\""
        }
        if {[dict exists $parameters $key]} { error "$name: $key is given twice" }
        if {$key in {m mult}} { error "$name: already has $key" }
        dict set parameters $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} { error "$name has no $key" }
    }
    foreach key {w l} {
        if {[dict get $parameters $key] <= 0} { error "$name: $key is not positive" }
    }
    foreach key {ad as pd ps} {
        if {[dict get $parameters $key] < 0} { error "$name: $key is negative" }
    }
    dict create name $name drain $drain gate $gate source $source bulk $bulk model $model parameters $parameters
}

# Fingers of one device share the model, gate, bulk and the pair of drain and source nets in either order.
proc fingers::key {device} {
    set pair [lsort [list [string tolower [dict get $device drain]] [string tolower [dict get $device source]]]]
    list [string tolower [dict get $device model]] [string tolower [dict get $device gate]] \
        [string tolower [dict get $device bulk]] {*}$pair
}

# ONE DEVICE
# Fingers on the same nets must agree on every size. Each is turned to face the first one, and one whose
# drain and source are the same net puts its longer perimeter on the drain side.
proc fingers::orient {group} {
    variable junctions
    set first [lindex $group 0]
    set sizes [dict get $first parameters]
    set drain [string tolower [dict get $first drain]]
    set oriented {}
    foreach finger $group {
        set values [dict get $finger parameters]
        foreach key [lsort -unique [concat [dict keys $sizes] [dict keys $values]]] {
            if {$key in $junctions} continue
            if {![dict exists $values $key] || ![dict exists $sizes $key]} {
                error "[dict get $first name] and [dict get $finger name] on the same nets differ in\
                    whether they give $key"
            }
            if {[dict get $values $key] != [dict get $sizes $key]} {
                error "[dict get $first name] and [dict get $finger name] on the same nets disagree on\
                    $key ([dict get $sizes $key] and [dict get $values $key])"
            }
        }
        set near [string tolower [dict get $finger drain]]
        set far [string tolower [dict get $finger source]]
        if {$near eq $far} {
            set turned [expr {[dict get $values ps] > [dict get $values pd]}]
        } else {
            set turned [expr {$near ne $drain}]
        }
        if {$turned} {
            set net [dict get $finger drain]
            dict set finger drain [dict get $finger source]
            dict set finger source $net
            foreach {one other} {ad as pd ps} {
                dict set values $one [dict get [dict get $finger parameters] $other]
                dict set values $other [dict get [dict get $finger parameters] $one]
            }
            dict set finger parameters $values
        }
        lappend oriented $finger
    }
    return $oriented
}

# BSIM4 subtracts the gate edge from each finger's perimeter and clamps the rest at zero, so a side
# shorter than the width (Magic gives a shared strip to one finger and zero to the others) has no
# sidewall. Such sides are never averaged with longer ones, since the mean would lose that clamp.
proc fingers::classes {group} {
    set classes [dict create]
    foreach finger [orient $group] {
        set values [dict get $finger parameters]
        set width [dict get $values w]
        set class [list [expr {[dict get $values pd] >= $width}] [expr {[dict get $values ps] >= $width}]]
        dict lappend classes $class $finger
    }
    dict values $classes
}

# One instance for fingers that face the same way, with m times each mean junction equal to their sum.
proc fingers::instance {fingers} {
    variable junctions
    set first [lindex $fingers 0]
    set count [llength $fingers]
    if {$count == 1} { return [dict get $first raw] }

    set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        foreach key $junctions {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $finger parameters $key]}]
        }
    }
    set line [join [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
        [dict get $first source] [dict get $first bulk] [dict get $first model]]]
    dict for {key value} [dict get $first parameters] {
        if {$key in $junctions} {
            set value [format %.15g [expr {[dict get $sums $key] / $count}]]
        }
        append line " $key=$value"
    }
    append line " m=$count mult=$count"
}

# NETLIST
# Lines that are not kit transistors are copied as they are. Each group is written where its first finger was.
proc fingers::merge {text} {
    set lines {}
    foreach physical [split $text \n] {
        if {[string match {+*} $physical] && [llength $lines]} {
            lassign [lindex $lines end] raw logical
            lset lines end [list "$raw\n$physical" "$logical [string range $physical 1 end]"]
        } else {
            lappend lines [list $physical $physical]
        }
    }

    set output {}
    set dropped {}
    set inside 0
    set subcircuits 0
    set devices 0
    set instances 0
    foreach entry $lines {
        lassign $entry raw logical
        set word [string tolower [lindex [regexp -all -inline {\S+} $logical] 0]]

        if {$word eq ".subckt"} {
            if {$inside} { error "subcircuit inside a subcircuit: $logical" }
            set inside 1
            incr subcircuits
            set groups [dict create]
            lappend output $raw
        } elseif {$word eq ".ends"} {
            if {!$inside} { error ".ends without .subckt" }
            set inside 0
            foreach group [dict values $groups] {
                foreach fingers [classes $group] {
                    lset output [dict get [lindex $fingers 0] slot] [instance $fingers]
                    foreach finger [lrange $fingers 1 end] {
                        lappend dropped [dict get $finger slot]
                    }
                    incr instances
                }
            }
            lappend output $raw
        } elseif {[string match x* $word]} {
            if {!$inside} { error "device outside a subcircuit: $logical" }
            set device [device $logical]
            dict set device raw $raw
            dict set device slot [llength $output]
            dict lappend groups [key $device] $device
            lappend output $raw
            incr devices
        } else {
            lappend output $raw
        }
    }
    if {$inside} { error "no .ends after the last .subckt" }
    if {$subcircuits == 0} { error "no .subckt in the netlist" }
    if {$devices == 0} { error "no transistor in the netlist" }

    foreach slot [lsort -integer -decreasing $dropped] {
        set output [lreplace $output $slot $slot]
    }
    dict create text [join $output \n] devices $devices instances $instances
}

proc fingers::merge_file {source target} {
    set result [merge [read_file $source]]
    set text "* Written by scripts/merge_fingers.tcl from $source, with parallel fingers merged\n"
    append text [dict get $result text]
    set temporary $target.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $target
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    if {[catch {fingers::merge_file $source $target} result]} {
        puts stderr "merge_fingers: $result"
        exit 1
    }
    puts "$target: [dict get $result devices] transistors in [dict get $result instances] instances"
}
