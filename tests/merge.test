package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts merge_fingers.tcl]
source $script
set cases [file join $here cases]
set scratch [file join [file dirname $here] build tests merge]
file mkdir $scratch

proc case {name} { fingers::read_file [file join $::cases $name] }

proc merged {name} { dict get [fingers::merge [case $name]] text }

proc lines_starting {text letter} {
    lsearch -all -inline -glob [split $text \n] "$letter*"
}

# KNOWN ANSWER

test merge-1.1 {three fingers become one instance with mean junctions, the fourth device stays} -body {
    lines_starting [merged merge_three_fingers.spice] X
} -result [list \
    {X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.7 as=0.08 ps=0.8 w=0.5 l=0.15 m=3 mult=3} \
    {X4 a h b VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=0.9 w=0.5 l=0.15}]

test merge-1.2 {capacitors, comments and subcircuit lines are copied in order} -body {
    set text [merged merge_three_fingers.spice]
    set source [case merge_three_fingers.spice]
    list [expr {[lines_starting $text C] eq [lines_starting $source C]}] \
        [lsearch -all -inline -not -glob [split $text \n] X*]
} -result [list 1 [list \
    {* three fingers of one pull-down, the middle one turned round, and a device on another gate} \
    {.subckt fingers a b g h VSS} {C0 a VSS 1.25f} {C1 g h 0.5f} {C2 b VSS 2.5f} {.ends fingers} {}]]

test merge-1.3 {device and instance counts} -body {
    set result [fingers::merge [case merge_three_fingers.spice]]
    list [dict get $result devices] [dict get $result instances]
} -result {4 2}

test merge-1.4 {a device whose nets differ only in bulk is not merged} -body {
    set text [string map {{X3 a g b VSS} {X3 a g b h}} [case merge_three_fingers.spice]]
    lsearch -all -inline -regexp [split [dict get [fingers::merge $text] text] \n] {m=\d}
} -result {{X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.95 as=0.075 ps=0.75 w=0.5 l=0.15 m=2 mult=2}}

test merge-1.5 {a side with no perimeter is not averaged with longer ones} -body {
    lines_starting [merged merge_lumped_side.spice] X
} -result [list \
    {X1 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.6135 ps=6.38 w=0.42 l=0.15} \
    {X2 ct sl ct VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.986666666666667 as=0 ps=0 w=0.42 l=0.15 m=3 mult=3}]

test merge-1.6 {a continued device line is read whole} -body {
    set text [string map {{ w=0.5 l=0.15} "\n+ w=0.5 l=0.15"} [case merge_three_fingers.spice]]
    lines_starting [dict get [fingers::merge $text] text] X1
} -result {{X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.7 as=0.08 ps=0.8 w=0.5 l=0.15 m=3 mult=3}}

# MISSING OR GARBLED INPUT

test merge-2.1 {missing netlist fails} -body {
    case merge_absent.spice
} -returnCodes error -match glob -result {cannot read *merge_absent.spice}

test merge-2.2 {netlist without a subcircuit fails} -body {
    merged merge_no_subckt.spice
} -returnCodes error -match glob -result {device outside a subcircuit: X1 a g b *}

test merge-2.3 {comments alone are no netlist} -body {
    fingers::merge "* colslice, extracted by Magic\n"
} -returnCodes error -result {no .subckt in the netlist}

test merge-2.4 {subcircuit that is never closed fails} -body {
    merged merge_no_ends.spice
} -returnCodes error -result {no .ends after the last .subckt}

test merge-2.5 {garbled number fails} -body {
    merged merge_garbled_number.spice
} -returnCodes error -result {X2: ad is not a number: "0.0.5"}

test merge-2.6 {device line cut short fails} -body {
    merged merge_short_line.spice
} -returnCodes error -result {device line with too few fields: X3 a g b}

test merge-2.7 {fingers that disagree on l fail} -body {
    merged merge_length_differs.spice
} -returnCodes error -result {X1 and X3 on the same nets disagree on l (0.15 and 0.3)}

test merge-2.8 {a model whose use of mult was not checked fails} -body {
    fingers::merge [string map {nfet_01v8 nfet_01v8_lvt} [case merge_three_fingers.spice]]
} -returnCodes error -result {X1: sky130_fd_pr__nfet_01v8_lvt is not a transistor that is known to scale its mismatch with mult}

test merge-2.9 {a device that already has m fails} -body {
    fingers::merge [regsub -line {^X3 .*$} [case merge_three_fingers.spice] {& m=2}]
} -returnCodes error -result {X3: already has m}

test merge-2.10 {a finger without a junction area fails} -body {
    fingers::merge [string map {{as=0.09 ps=0.9} {ps=0.9}} [case merge_three_fingers.spice]]
} -returnCodes error -result {X3 has no as}

# COMMAND

test command-1.1 {the script writes the merged netlist under a generated header} -body {
    set target [file join $scratch merged.spice]
    exec [info nameofexecutable] $script [file join $cases merge_three_fingers.spice] $target
    set text [fingers::read_file $target]
    list [string match "* Written by scripts/merge_fingers.tcl from *merge_three_fingers.spice*" \
        [lindex [split $text \n] 0]] [llength [lines_starting $text X]] [llength [lines_starting $text C]]
} -result {1 2 3}

test command-1.2 {a garbled netlist stops the script and leaves no output} -body {
    set target [file join $scratch garbled_merged.spice]
    file delete $target
    set status [catch {exec [info nameofexecutable] $script [file join $cases merge_garbled_number.spice] \
        $target} message]
    list $status [file exists $target] [string match {*merge_fingers: X2: ad is not a number*} $message]
} -result {1 0 1}

# NGSPICE
# A case and its merged copy side by side, each driven by its own copy of the sources. Every
# printed current of the one must agree with the other's. The admittance is taken at 100 MHz, since
# at 1 GHz the body resistance of each finger (rbodymod 1) with its own junctions adds a few ppm.
proc simulate {name subcircuit ports sources prints} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} { error "no $library" }
    set folder [file join $::scratch ngspice]
    file delete -force $folder
    file mkdir $folder

    set merged [dict get [fingers::merge [case $name]] text]
    set merged [regsub -all -line "^(\\.subckt|\\.ends) $subcircuit" $merged "\\1 ${subcircuit}_merged"]
    set channel [open [file join $folder merged.spice] w]
    puts -nonewline $channel $merged
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    close $channel

    set deck "fingers merged and unmerged\n.lib $library tt\n"
    append deck ".include [file join $::cases $name]\n.include [file join $folder merged.spice]\n"
    foreach copy {fingers merged} cell [list $subcircuit ${subcircuit}_merged] {
        foreach source $sources {
            append deck [string map [list @ _$copy] $source] \n
        }
        append deck "x$copy [string map [list @ _$copy] $ports] $cell\n"
    }
    append deck ".control\n"
    foreach analysis {op {ac lin 1 100meg 100meg}} vectors $prints {
        append deck $analysis \n
        if {[llength $vectors]} {
            foreach copy {fingers merged} {
                append deck "print [string map [list @ _$copy] $vectors]\n"
            }
        }
    }
    append deck ".endc\n.end\n"
    set path [file join $folder check.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set log [exec env SPICE_USERINIT_DIR=$folder ngspice -b $path 2>@1]
    set pairs {}
    foreach print [concat {*}$prints] {
        set values {}
        foreach copy {fingers merged} {
            set vector [string map [list @ _$copy] $print]
            if {![regexp -line "^[string map {( \\( ) \\)} $vector] = (\\S+)$" $log -> value]} {
                error "ngspice printed no $vector:\n$log"
            }
            lappend values $value
        }
        lappend pairs $values
    }
    return $pairs
}

# Agreement within a millionth, of a figure that is not zero
proc agree {pairs} {
    set flags {}
    foreach pair $pairs {
        lassign $pair first second
        lappend flags [expr {$first != 0 && abs($first - $second) <= 1e-6 * abs($first)}]
    }
    return $flags
}

test ngspice-1.1 {merged fingers draw the current and hold the charge of the three} -body {
    agree [simulate merge_three_fingers.spice fingers {a@ b@ g@ h@ 0} \
        {{va@ a@ 0 dc 1.2 ac 1} {vb@ b@ 0 0.3} {vg@ g@ 0 1.8} {vh@ h@ 0 0}} \
        {{i(va@)} {real(i(va@)) imag(i(va@))}}]
} -result {1 1 1}

test ngspice-1.2 {fingers with a side of no perimeter keep their junction charge} -body {
    agree [simulate merge_lumped_side.spice unit {ct@ sl@ 0} \
        {{vct@ ct@ 0 dc 0.9 ac 1} {vsl@ sl@ 0 1.8}} \
        {{} {imag(i(vct@))}}]
} -result {1}

cleanupTests
