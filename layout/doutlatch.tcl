set width 5.0
set site 2.72                           ;# standard cell row height
set gap 0.2                             ;# between the rows' end cells and the column edges
set out build/layout
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

source [file join [file dirname [info script]] draw.tcl]

# ROWS
# Row 1 is flipped so that its VSS rail faces the slice's VSS rail, row 2 shares row 1's VDD rail and row 3
# shares row 2's VSS rail. Each row is its VSS rail and the direction towards its VDD rail.
set ytop -0.24
set ymid [expr {$ytop - 2 * $site}]
set rows [list 1 [list $ytop -1] 2 [list $ymid 1] 3 [list $ymid -1]]
set bottom [expr {$ymid - $site - 0.24}]

# Height in a row to the bank frame
proc ry {row h} {
    global rows
    lassign [dict get $rows $row] base dir
    expr {$base + $dir * $h}
}

proc rr {row layer x1 h1 x2 h2} {r $layer $x1 [ry $row $h1] $x2 [ry $row $h2]}

# A row cell with its left edge at x; mirror puts its pins the other way round
proc place {name row x cell w {mirror 0}} {
    global rows
    lassign [dict get $rows $row] base dir
    set orient [expr {$dir > 0 ? ($mirror ? "h" : "0") : ($mirror ? "180" : "v")}]
    set x0 [expr {$mirror ? $x + $w : $x}]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x0] [um $base]
    identify $name
}

set widths {lpflow_inputiso0p_1 2.76 nor2_1 1.38 inv_1 1.38 and2_1 2.3 tapvpwrvgnd_1 0.46 fill_1 0.46}
proc kit {name row x cell {mirror 0}} {
    global widths
    place $name $row $x sky130_fd_sc_hd__$cell [dict get $widths $cell] $mirror
}

# Contact on a kit pin at (xp, h), joined on metal 1 to a via at xv
proc drop {row xp xv h {top 1}} {
    set y [ry $row $h]
    mcon $xp $y
    r m1 [expr {min($xp, $xv) - 0.115}] [expr {$y - 0.165}] [expr {max($xp, $xv) + 0.115}] [expr {$y + 0.165}]
    via1 $xv $y
    if {$top >= 2} {via2 $xv $y}
}

proc vm2 {x y1 y2} {r m2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2}
proc hm3 {x1 x2 y} {r m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.17}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.17}]}

addpath $library
snap internal

# GAP FILL
# Implants of the kit's logic cells across the gap at a column edge, drawn as mask hints. Magic 8.3.629 can drop
# all but the first rectangle of a mask-hint property by the time it writes GDS, so each gap is a cell of its
# own with one rectangle a layer.
cellname create doutlatch_gap
load doutlatch_gap
r nwell 0 1.305 $gap 2.91
foreach {layer h1 h2} {NSDM -0.19 1.015 PSDM 1.355 2.91 HVTP 1.25 2.72} {
    property MASKHINTS_$layer "0 [i $h1] [i $gap] [i $h2]"
}

cellname create doutlatch
load doutlatch

# CELLS
# The tap sits inside each row, so that both ends of a row are logic cells with the gap fill's implants.
set xnor $gap
set xtap [expr {$xnor + 1.38}]
set xiso [expr {$xtap + 0.46}]
foreach row {1 2} side {set reset} {
    kit latch_$side $row $xnor nor2_1
    kit tap$row $row $xtap tapvpwrvgnd_1
    kit ${side}_iso $row $xiso lpflow_inputiso0p_1 1
}
set xinv $gap
set xand [expr {$xtap + 0.46}]
kit drive 3 $xinv inv_1
kit tap3 3 $xtap tapvpwrvgnd_1
kit cal_gate 3 $xand and2_1
kit fill 3 [expr {$xand + 2.3}] fill_1
foreach row {1 2 3} {
    place gap_left$row $row 0 doutlatch_gap $gap
    place gap_right$row $row [expr {$width - $gap}] doutlatch_gap $gap
}

# WELLS AND RAILS ACROSS THE COLUMN
foreach row {1 2 3} {rr $row nwell 0 1.305 $width 2.91}
foreach y [list $ytop [ry 1 $site] $ymid [ry 3 $site]] {
    r m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    r li 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
}

# SUPPLY STRAPS
# Every metal 2 shape of the latch keeps to the tracks that the code lines leave free (0.47 to 1.03, 1.45 to
# 2.71 and 3.13 to 3.49 um). VSS continues the slice's straps at the column edges down to row 2's rail, and
# VDD joins its two rails on a free track between the latch lines.
foreach {x1 x2 xv} {0 0.33 0.175 4.67 5.0 4.825} {
    r m2 $x1 [expr {$ymid - 0.165}] $x2 0
    foreach y [list $ytop $ymid] {via1 $xv $y}
}
set xvdd 1.98
vm2 $xvdd [ry 1 $site] [ry 3 $site]
foreach y [list [ry 1 $site] [ry 3 $site]] {via1 $xvdd $y}

# LATCH
# X of each isolation cell reaches A of its NOR across the tap on local interconnect, kept 0.17 um clear of the
# tap's well contact.
foreach row {1 2} {
    rr $row li [expr {$xnor + 0.945}] 1.075 [expr {$xiso + 0.28}] 1.3
}

# held_b from latch_set Y to latch_reset B and the DOUT inverter, held from latch_reset Y to latch_set B
set xheldb 0.75
set xheld 1.6
drop 1 [expr {$xnor + 0.26}] $xheldb 2.0
drop 2 [expr {$xnor + 0.26}] $xheldb 1.2
drop 3 [expr {$xinv + 0.485}] $xheldb 1.195
vm2 $xheldb [ry 3 1.195] [ry 1 2.0]
drop 1 [expr {$xnor + 0.26}] $xheld 1.2
drop 2 [expr {$xnor + 0.68}] $xheld 0.6
vm2 $xheld [ry 2 0.6] [ry 1 1.2]

# INPUTS
# Q and QB come down on metal 4 and step on metal 3 to a via stack beside the A pins, clear of the code lines.
set xstack 2.56
foreach row {1 2} xin {3.8 1.2} {
    set y [ry $row 1.8]
    drop $row [expr {$xiso + 0.67}] $xstack 1.8 2
    hm3 $xstack $xin $y
    via3 $xin $y
    r m4 [expr {$xin - 0.15}] [expr {$y - 0.165}] [expr {$xin + 0.15}] 0
}

# ISO on the shared VDD rail, down to both SLEEP pins
set xline 3.31                          ;# free metal 2 track between C1 and C0
set yiso [ry 1 $site]
r m3 0 [expr {$yiso - 0.17}] $width [expr {$yiso + 0.17}]
foreach row {1 2} {drop $row [expr {$xiso + 2.465}] $xline 1.2}
vm2 $xline [ry 2 1.2] [ry 1 1.2]
via2 $xline $yiso

# OUTPUT
rr 3 li [expr {$xinv + 0.82}] 1.075 [expr {$xand + 0.3}] 1.3

# CAL_BUSY across row 3 at the height of the and2 B pin
set ybusy [ry 3 1.2]
r m3 0 [expr {$ybusy - 0.17}] $width [expr {$ybusy + 0.17}]
drop 3 [expr {$xand + 1.21}] $xline 1.2 2

# DOUT and CAL_DOUT drop on metal 3 to the bottom edge
set xdout 0.75
drop 3 [expr {$xinv + 0.885}] $xdout 2.1 2
drop 3 [expr {$xand + 1.86}] $xline 2.1 2
foreach x [list $xdout $xline] {r m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [ry 3 2.1]}

# PORTS
set ypin [expr {$bottom + 0.17}]
set ports [list Q m4 3.8 -0.4 QB m4 1.2 -0.4 ISO m3 0.3 $yiso CAL_BUSY m3 0.3 $ybusy \
    DOUT m3 $xdout $ypin CAL_DOUT m3 $xline $ypin VDD m1 2.5 $yiso VSS m1 2.5 $ytop]
foreach {name layer x y} $ports {pin $name $layer $x $y}

file mkdir $out
puts "doutlatch: [format %.3f $width] x [format %.3f [expr {-$bottom}]] um"
gds write $out/doutlatch.gds

# ROW OF SIXTEEN
# Rails, wells, ISO and CAL_BUSY join across each abutment; every column's own nets are labelled here.
cellname create doutlatch_row
load doutlatch_row
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $width}]
    box values 0 0 0 0
    getcell doutlatch child 0 0 parent [um $x] 0um
    identify latch$k
    foreach {name layer px py} $ports {
        if {$name in {Q QB DOUT CAL_DOUT}} {pin ${name}_$k $layer [expr {$x + $px}] $py}
    }
}
foreach {name layer px py} $ports {
    if {$name ni {Q QB DOUT CAL_DOUT}} {pin $name $layer $px $py}
}
gds write $out/doutlatch_row.gds
quit -noprompt
