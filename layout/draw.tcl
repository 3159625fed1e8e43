# Coordinates are in um on Magic's 5 nm internal grid.
proc i {v} {expr {int(round($v * 200.0))}}
proc um {v} {return [format %.3fum $v]}

proc r {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc rc {layer x y w h} {
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc polycontact {x y} {
    rc poly $x $y 0.27 0.33
    rc pc $x $y 0.17 0.17
    rc li $x $y 0.33 0.17
}

proc mcon {x y {dir v}} {
    rc mcon $x $y 0.17 0.17
    if {$dir eq "v"} {rc m1 $x $y 0.23 0.29} else {rc m1 $x $y 0.29 0.23}
}

proc via1 {x y {m1dir v} {m2dir v}} {
    rc via1 $x $y 0.26 0.26
    if {$m1dir eq "v"} {rc m1 $x $y 0.26 0.33} else {rc m1 $x $y 0.33 0.26}
    if {$m2dir eq "v"} {rc m2 $x $y 0.26 0.33} else {rc m2 $x $y 0.33 0.26}
}

proc via2 {x y} {
    rc via2 $x $y 0.28 0.28
    rc m2 $x $y 0.28 0.37
    rc m3 $x $y 0.33 0.33
}

proc via3 {x y} {
    rc via3 $x $y 0.32 0.32
    rc m3 $x $y 0.32 0.38
    rc m4 $x $y 0.33 0.33
}

# PORTS
# A label on metal, with a short piece of that metal drawn in the cell that owns the label
proc pin {name layer x y} {
    switch $layer {
        m1 {rc m1 $x $y 0.3 0.3}
        m2 {rc m2 $x $y 0.14 0.6}
        m3 {rc m3 $x $y 0.6 0.34}
        m4 {rc m4 $x $y 0.3 0.8}
    }
    box values [i $x] [i $y] [i $x] [i $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
