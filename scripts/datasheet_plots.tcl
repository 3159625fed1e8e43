#!/usr/bin/env tclsh

set corners {tt ss_hot ff_hot fs_hot sf_cold}

proc usage {} {
    puts stderr "usage: datasheet_plots.tcl SIGNOFF_RUN OUTPUT_FOLDER"
    exit 2
}

proc slurp {path} {
    if {![file isfile $path]} { error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text name source} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "$source: no number for $name"
    }
    return $value
}

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    close $channel
}

# TRIM CURVE
proc trim_curve {run folder} {
    set table [file join $folder trim_curve.dat]
    set channel [open $table w]
    puts $channel "# code $::corners"
    set logs {}
    foreach corner $::corners {
        set path [file join $run spec trimcurve $corner command.log]
        lappend logs $path [slurp $path]
    }
    for {set code 0} {$code < 16} {incr code} {
        set row $code
        foreach {path text} $logs { lappend row [number $text offset_code${code}_mv $path] }
        puts $channel [join $row " "]
    }
    close $channel
    set plots {}
    set column 2
    foreach corner $::corners {
        lappend plots "'$table' using 1:$column with linespoints title '$corner'"
        incr column
    }
    gnuplot "set terminal pngcairo noenhanced size 640,420 font ',10'
set output '[file join $folder trim_curve.png]'
set xlabel 'trim code'
set ylabel 'offset, split where the decision flips (mV)'
set xrange \[-0.5:15.5\]
set xtics 0,1,15
set grid
set key top left
plot [join $plots {, }]"
}

# READ WAVEFORM
# wrdata writes a time column ahead of every vector.
proc read_waveform {run folder} {
    set source [file join $run spec access tt read_waveform.txt]
    set text [slurp $source]
    set table [file join $folder read_waveform.dat]
    set channel [open $table w]
    set rows 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 10} { error "$source: expected 10 columns, got: $line" }
        foreach word $words {
            if {![string is double -strict $word]} { error "$source: not a number: $word" }
        }
        puts $channel [format "%.4f %s" [expr {[lindex $words 0] * 1e9}] [join [lmap index {1 3 5 7 9} {lindex $words $index}] " "]]
        incr rows
    }
    close $channel
    if {$rows < 100} { error "$source: only $rows samples" }
    gnuplot "set terminal pngcairo noenhanced size 640,420 font ',10'
set output '[file join $folder read_waveform.png]'
set xlabel 'time (ns)'
set ylabel 'V'
set xrange \[48:62\]
set grid
set key outside right
plot '$table' using 1:2 with lines title 'CLK', '' using 1:3 with lines title 'SAE', \
    '' using 1:4 with lines title 'BL0', '' using 1:5 with lines title 'BLB0', '' using 1:6 with lines lw 2 title 'DOUT0'"
}

# ACCESS AND DECISION BY CORNER
proc by_corner {run folder} {
    set source [file join $run spec values.csv]
    set values [dict create]
    foreach line [lrange [split [string trim [slurp $source]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {$row in {read_access decision}} { dict set values $row $where $value }
    }
    set table [file join $folder by_corner.dat]
    set channel [open $table w]
    set index 0
    foreach corner $::corners {
        foreach row {read_access decision} {
            if {![dict exists $values $row $corner]} { error "$source: no $row at $corner" }
        }
        puts $channel "$index $corner [dict get $values read_access $corner] [dict get $values decision $corner]"
        incr index
    }
    close $channel
    gnuplot "set terminal pngcairo noenhanced size 640,420 font ',10'
set output '[file join $folder by_corner.png]'
set ylabel 'ns'
set yrange \[0:4.5\]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.6 border -1
set grid ytics
set key top right
set arrow from graph 0, first 4.0 to graph 1, first 4.0 nohead dashtype 2
set arrow from graph 0, first 1.0 to graph 1, first 1.0 nohead dashtype 3
plot '$table' using 3:xtic(2) title 'read access (limit 4 ns)', '' using 4 title 'decision from 50 mV (limit 1 ns)'"
}

if {[llength $argv] != 2} usage
lassign $argv run folder
file mkdir $folder
if {[catch {
    trim_curve $run $folder
    read_waveform $run $folder
    by_corner $run $folder
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
foreach name {trim_curve read_waveform by_corner} { file delete [file join $folder $name.dat] }
