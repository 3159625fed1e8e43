set out build/layout
set columns 16
set width 5.0

source [file join [file dirname [info script]] draw.tcl]

# PARTS
# Every part is drawn in the bank's frame, whose origin is the slice tile's lower-left corner, so each is
# placed at the origin. Their own labels are read here to label the bank's ports.
set parts {columns rowdec replica doutlatch_row}
gds readonly true
foreach part $parts {gds read $out/$part.gds}

proc labels {cell} {
    load $cell
    select top cell
    select area labels
    set found {}
    foreach label [lindex [what -list] 1] {
        lassign $label name layer
        findlabel $name
        lassign [box values] x y
        lappend found $name [string map {metal m} $layer] [expr {$x / 200.0}] [expr {$y / 200.0}]
    }
    return $found
}

foreach part $parts {set found($part) [labels $part]}
load doutlatch_row
select top cell
set bottom [expr {[lindex [box values] 1] / 200.0}]

cellname create bank
load bank
snap internal
foreach part $parts {
    box values 0 0 0 0
    getcell $part child 0 0 parent 0um 0um
    identify $part
}

# LINES THROUGH THE LATCH ROW
# The code lines C3, C1, C0 and C2 (metal 2) and D (metal 4) run on from the slice to the row's bottom edge.
set through {C3 1.17 1.31 C1 2.85 2.99 C0 3.63 3.89 C2 4.11 4.25}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $width}]
    foreach {name x1 x2} $through {
        r m2 [expr {$x + $x1}] $bottom [expr {$x + $x2}] 0
        pin ${name}_$column m2 [expr {$x + ($x1 + $x2) / 2}] [expr {$bottom + 0.3}]
    }
    r m4 [expr {$x + 2.35}] $bottom [expr {$x + 2.65}] 0
    pin D_$column m4 [expr {$x + 2.5}] [expr {$bottom + 0.4}]
}

# PRECHARGE OF THE REPLICA
# The replica's precharge gate line ends below the tile's PRE_B line, which it joins on metal 3.
set ypre 56.75
via2 -4.3 55.3
r m3 -4.45 55.3 -4.15 $ypre
r m3 -4.45 [expr {$ypre - 0.17}] 0 [expr {$ypre + 0.17}]

# PORTS
# Each part's own labels become the bank's, except the nets that the bank joins inside.
set inner {^(WL\d+|Q_\d+|QB_\d+|D_\d+|C\d_\d+)$}
foreach part $parts {
    foreach {name layer x y} $found($part) {
        if {[regexp $inner $name]} continue
        if {$part eq "replica" && $name eq "PRE_B"} continue
        if {$name eq "VDD"} {set name VPWR}
        pin $name $layer $x $y
    }
}

gds write $out/bank.gds
quit -noprompt
