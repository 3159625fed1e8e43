# The bit cell is drawn in the same session, which gives its size and wordline here.
source [file join [file dirname [info script]] bitcell.tcl]

set size 16
# The bottom row's diffusion must keep 0.34 um from the slice tile's n-well, which reaches the tile's top edge. The
# row's own n-well then starts 2.07 um above that edge, more than the 1.27 um between wells on different nets.
set gap 0.5

# ARRAY
# Odd rows are mirrored, so that each pair of rows shares its VDD rail and each row its VSS rail with the next pair.
cellname create bitarray
load bitarray
for {set row 0} {$row < $size} {incr row} {
    set y [expr {$gap + $row * $height}]
    for {set column 0} {$column < $size} {incr column} {
        set x [expr {$column * $width}]
        box values 0 0 0 0
        if {$row % 2 == 0} {
            getcell bitcell child 0 0 parent [um $x] [um $y]
        } else {
            getcell bitcell v child 0 0 parent [um $x] [um [expr {$y + $height}]]
        }
        identify cell_${row}_$column
    }
    set wordline($row) [expr {$row % 2 == 0 ? $y + $yword : $y + $height - $yword}]
}

# Bitlines and VSS straps cross the gap to the slice tile.
for {set column 0} {$column < $size} {incr column} {
    set x [expr {$column * $width}]
    r m2 $x 0 [expr {$x + 0.14}] $gap
    r m2 [expr {$x + $width - 0.14}] 0 [expr {$x + $width}] $gap
    foreach offset {1.54 3.46} {r m2 [expr {$x + $offset - 0.07}] 0 [expr {$x + $offset + 0.07}] $gap}
}

for {set row 0} {$row < $size} {incr row} {pin WL$row m3 0.3 $wordline($row)}
for {set column 0} {$column < $size} {incr column} {
    set x [expr {$column * $width}]
    pin BL$column m2 [expr {$x + 1.54}] 0.3
    pin BLB$column m2 [expr {$x + 3.46}] 0.3
}
pin VPWR m2 2.5 [expr {$gap + $height / 2}]
pin VSS m2 0.07 0.3
gds write $out/bitarray.gds

# ARRAY ON THE SLICE TILE
# The tile is read back as written, and every label of it but the bitlines becomes a port here.
gds readonly true
gds read $out/colslice_tile.gds
load colslice_tile
select top cell
set tiletop [expr {[lindex [box values] 3] / 200.0}]
select area labels
set ports {}
foreach label [lindex [what -list] 1] {
    lassign $label name layer
    if {[regexp {^BLB?_} $name]} continue
    findlabel $name
    lassign [box values] x y
    lappend ports $name [string map {metal m} $layer] [expr {$x / 200.0}] [expr {$y / 200.0}]
}

cellname create columns
load columns
box values 0 0 0 0
getcell colslice_tile child 0 0 parent 0um 0um
identify tile
box values 0 0 0 0
getcell bitarray child 0 0 parent 0um [um $tiletop]
identify array
foreach {name layer x y} $ports {pin $name $layer $x $y}
for {set row 0} {$row < $size} {incr row} {pin WL$row m3 0.3 [expr {$tiletop + $wordline($row)}]}
pin VPWR m2 2.5 [expr {$tiletop + $gap + $height / 2}]
gds write $out/columns.gds
quit -noprompt
