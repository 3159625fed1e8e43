set y0 57.85                            ;# the array's first row, in the bank frame
set pitch 2.54
set rows 16
set tracks {0.495 0.915 1.335 1.755}    ;# metal 1 tracks of a row, from its VSS rail
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# Vertical metal 2 lines
set names {PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WLEN AL0 ALB0 AL1 ALB1 AL2 ALB2 AL3 ALB3}
foreach name $names {set line($name) [expr {-22.5 + 0.48 * [lsearch $names $name]}]}
set xleft -29.95
set xright -5.35
set xwell -5.85                         ;# VDDP well edge, over the right taps
set taps {-29.5 -6.3}
set straps {-29.5 VSS -28.9 VDDP -6.3 VSS -5.7 VDDP}

cellname create rowdec
load rowdec
snap internal

# ROW FRAME
# Each gate is drawn in the frame of its row: y from the row's VSS rail (0) to its VDDP rail (2.54), mirrored in
# odd rows as in the array, and x from an origin, mirrored for the gates on the left of the lines.
proc frame {row origin direction} {
    global ox sx oy sy y0 pitch
    set ox $origin
    set sx $direction
    if {$row % 2 == 0} {
        set oy [expr {$y0 + $row * $pitch}]
        set sy 1
    } else {
        set oy [expr {$y0 + ($row + 1) * $pitch}]
        set sy -1
    }
}
proc gx {x} {global ox sx; expr {$ox + $sx * $x}}
proc gy {y} {global oy sy; expr {$oy + $sy * $y}}
proc lx {x} {global ox sx; expr {($x - $ox) * $sx}}
proc T {k} {lindex $::tracks [expr {$k - 1}]}

proc R {layer x1 y1 x2 y2} {r $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]}
proc RC {layer x y w h} {
    R $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc E {layer x1 y1 x2 y2} {
    lassign [lsort -real [list [gx $x1] [gx $x2]]] left right
    lassign [lsort -real [list [gy $y1] [gy $y2]]] low high
    box values [i $left] [i $low] [i $right] [i $high]
    erase $layer
}

# WIRING
proc vli {x y1 y2} {R li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
proc dot {x y} {
    RC mcon $x $y 0.17 0.17
    RC m1 $x $y 0.29 0.23
}
proc track {k x1 x2} {
    set y [T $k]
    R m1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.085}]
}

# Via from a track to its line, whose extent is drawn at the end
proc toline {name k} {
    global line reach
    set y [gy [T $k]]
    via1 $line($name) $y h v
    lappend reach($name) $y
}

# Gate contact up to metal 1, h along a horizontal gate
proc gatepad {x y dir} {
    if {$dir eq "h"} {RC poly $x $y 0.33 0.27} else {RC poly $x $y 0.27 0.33}
    RC pc $x $y 0.17 0.17
    RC li $x $y 0.33 0.17
    dot $x $y
}

# DEVICES
# Contacted source or drain strip
proc strip {kind x ybot ytop} {
    set n [expr {int(($ytop - $ybot + 0.05) / 0.34 + 1e-6)}]
    set mid [expr {($ybot + $ytop) / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        RC ${kind}c $x [expr {$mid + ($k - ($n - 1) / 2.0) * 0.34}] 0.17 0.17
    }
    set half [expr {($n - 1) * 0.17 + 0.165}]
    vli $x [expr {$mid - $half}] [expr {$mid + $half}]
    return [list [expr {$mid - $half}] [expr {$mid + $half}]]
}

# Source strip joined to its rail
proc supply {kind x ybot ytop} {
    lassign [strip $kind $x $ybot $ytop] lo hi
    if {$kind eq "nd"} {vli $x 0 $hi} else {vli $x $lo $::pitch}
}

# Diffusion under fingers at a 0.48 um pitch
proc fingers {kind c0 n ybot ytop} {
    R ${kind}diff [expr {$c0 - 0.385}] $ybot [expr {$c0 + ($n - 1) * 0.48 + 0.385}] $ytop
}
proc col {c k} {expr {$c + 0.48 * $k}}
proc mid {c j} {expr {$c - 0.24 + 0.48 * $j}}
proc gate {x y1 y2} {R poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2}

# Series NMOS stack with its gates along the row. Fingers of 1.26 um do not fit under the row's well, and a folded
# stack would need its inner nodes joined. The gate contacts are staggered so that neighbouring pads keep the
# poly spacing.
proc stack {xl w gates yout} {
    set bottom 0.135
    set top [expr {$bottom + 0.72 + 0.42 * ($gates - 1)}]
    R ndiff $xl $bottom [expr {$xl + $w}] $top
    set n [expr {int(($w + 0.05) / 0.34 + 1e-6)}]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {lappend xs [expr {$xl + $w / 2.0 + ($k - ($n - 1) / 2.0) * 0.34}]}
    set ylow [expr {$bottom + 0.145}]
    set yhigh [expr {$top - 0.145}]
    foreach x $xs {
        RC ndc $x $ylow 0.17 0.17
        RC ndc $x $yhigh 0.17 0.17
    }
    set x1 [expr {[lindex $xs 0] - 0.165}]
    set x2 [expr {[lindex $xs end] + 0.165}]
    R li $x1 0 $x2 [expr {$ylow + 0.085}]
    R li $x1 [expr {$yhigh - 0.085}] $x2 [expr {$yhigh + 0.085}]
    set xout [lindex $xs end]
    vli $xout $yhigh [expr {$yout + 0.085}]
    dot $xout $yout
    for {set k 0} {$k < $gates} {incr k} {
        set y [expr {$bottom + 0.36 + 0.42 * $k}]
        set xp [expr {$xl - ($k % 2 ? 0.9 : 0.36)}]
        R poly [expr {$xp - 0.165}] [expr {$y - 0.075}] [expr {$xl + $w + 0.13}] [expr {$y + 0.075}]
        gatepad $xp $y h
    }
    return $xout
}

# Inverter, gate contact on track 3
proc inverter {c0 nn wn np wp} {
    set ntop [expr {0.24 + $wn}]
    set pbottom [expr {2.3 - $wp}]
    fingers n $c0 $nn 0.24 $ntop
    fingers p $c0 $np $pbottom 2.3
    for {set k 0} {$k < max($nn, $np)} {incr k} {
        gate [col $c0 $k] [expr {$k < $nn ? 0.11 : [T 3] - 0.075}] [expr {$k < $np ? 2.43 : [T 3] + 0.075}]
    }
    set xp [expr {$c0 - 0.24}]
    set last [col $c0 [expr {max($nn, $np) - 1}]]
    R poly [expr {$xp - 0.165}] [expr {[T 3] - 0.075}] [expr {$last + 0.075}] [expr {[T 3] + 0.075}]
    gatepad $xp [T 3] h
    for {set j 0} {$j <= max($nn, $np)} {incr j} {
        set x [mid $c0 $j]
        if {$j % 2 == 0} {
            if {$j <= $nn} {supply nd $x 0.24 $ntop}
            if {$j <= $np} {supply pd $x $pbottom 2.3}
        } else {
            set lo 0.24; set hi 2.3
            if {$j <= $nn} {set lo [lindex [strip nd $x 0.24 $ntop] 0]}
            if {$j <= $np} {set hi [lindex [strip pd $x $pbottom 2.3] 1]}
            if {$j > $nn} {set lo [expr {[T 4] - 0.085}]}
            vli $x $lo $hi
        }
    }
    return $xp
}

# Row well and stack notches
proc well {ybottom {ytop 2.54}} {r nwell $::xleft [gy $ybottom] $::xwell [gy $ytop]}
proc notch {xl w top} {E nwell [expr {$xl - 0.34}] 0 [expr {$xl + $w + 0.34}] $top}

# WORD ROWS
proc wordrow {row} {
    global line
    frame $row 0.0 1
    set a PA[expr {$row % 4}]
    set b PB[expr {$row / 4}]
    well 1.45

    # NAND NMOS stack, WLEN on top next to WLB
    set xs [expr {$line(WLEN) + 1.4}]
    set ws 1.26
    set xout [stack $xs $ws 3 [T 4]]
    notch $xs $ws 2.035

    # NAND PMOS, WLEN in three fingers
    set c [expr {$xs + $ws + 0.92}]
    R pdiff [expr {$c - 0.385}] 1.74 [expr {[col $c 3] - 0.15}] 2.3
    R pdiff [expr {$c - 0.385}] 1.88 [expr {[col $c 4] + 0.385}] 2.3
    foreach k {0 1 2} {gate [col $c $k] [expr {[T 3] - 0.075}] 2.43}
    R poly [expr {$c - 0.075}] [expr {[T 3] - 0.075}] [expr {[col $c 2] + 0.075}] [expr {[T 3] + 0.075}]
    gatepad [expr {$c + 0.24}] [T 3] h
    gate [col $c 3] [T 2] 2.43
    gatepad [col $c 3] [T 2] v
    gate [col $c 4] [T 1] 2.43
    gatepad [col $c 4] [T 1] v
    for {set j 0} {$j <= 5} {incr j} {
        set ybot [expr {$j < 3 ? 1.74 : 1.88}]
        if {$j % 2 == 0} {
            supply pd [mid $c $j] $ybot 2.3
        } else {
            set hi [lindex [strip pd [mid $c $j] $ybot 2.3] 1]
            vli [mid $c $j] [expr {[T 4] - 0.085}] $hi
            dot [mid $c $j] [T 4]
        }
    }

    # inputs from the lines, over the stack to the PMOS
    track 1 [lx $line($b)] [col $c 4]
    track 2 [lx $line($a)] [col $c 3]
    track 3 [lx $line(WLEN)] [expr {$c + 0.24}]
    toline $b 1
    toline $a 2
    toline WLEN 3

    # driver, fed from WLB on track 4
    set cd [expr {[col $c 4] + 1.1}]
    set xp [inverter $cd 5 0.7 8 0.6]
    track 4 $xout $xp
    R m1 [expr {$xp - 0.085}] [T 3] [expr {$xp + 0.085}] [T 4]
    foreach j {1 3 5 7} {dot [mid $cd $j] 0.885}
    vli [mid $cd 7] 0.8 [T 4]

    # clamp
    set xc [expr {[col $cd 7] + 1.07}]
    set ::line(CLAMP) $xc
    R ndiff [expr {$xc - 0.385}] 0.24 [expr {$xc + 0.385}] 1.08
    gate $xc 0.11 1.45
    gatepad $xc 1.45 v
    via1 $xc [gy 1.45] v v
    lappend ::reach(CLAMP) [gy 1.45]
    strip nd [expr {$xc - 0.24}] 0.24 1.08
    dot [expr {$xc - 0.24}] 0.885
    supply nd [expr {$xc + 0.24}] 0.24 1.08

    # output bar to the strap's via
    set ::xdrive [expr {$xc + 0.7}]
    R m1 [expr {[mid $cd 1] - 0.145}] 0.77 [expr {$::xdrive + 0.13}] 1.0
    set ::wordline($row) [gy 0.885]
}

# PREDECODERS
# Group A on the left of the lines is the mirror image of group B on the right. Their x counts from the group's
# outermost line.
proc predecode {k} {
    global line
    set row [expr {-1 - $k}]
    frame $row 0.0 1
    well 1.28
    foreach group {A B} origin [list $line(PA0) $line(ALB3)] direction {-1 1} low {0 2} {
        frame $row $origin $direction
        set high [expr {$low + 1}]
        set in0 [expr {$k & 1 ? "AL$low" : "ALB$low"}]
        set in1 [expr {$k & 2 ? "AL$high" : "ALB$high"}]

        # NAND2, in1 on top of the stack
        set xs 1.6
        set xout [stack $xs 0.84 2 [T 3]]
        notch $xs 0.84 1.615
        set c 3.345
        fingers p $c 2 1.46 2.3
        gate $c [T 1] 2.43
        gatepad $c [T 1] v
        gate [col $c 1] [T 2] 2.43
        gatepad [col $c 1] [T 2] v
        supply pd [mid $c 0] 1.46 2.3
        supply pd [mid $c 2] 1.46 2.3
        set hi [lindex [strip pd [mid $c 1] 1.46 2.3] 1]
        vli [mid $c 1] [expr {[T 3] - 0.085}] $hi
        dot [mid $c 1] [T 3]

        # line driver
        set ci 4.865
        set xp [inverter $ci 2 0.42 3 0.56]
        foreach j {1 3} {dot [mid $ci $j] [T 4]}

        track 1 [lx $line($in0)] $c
        track 2 [lx $line($in1)] [col $c 1]
        track 3 $xout $xp
        track 4 [lx $line(P$group$k)] [mid $ci 3]
        toline $in0 1
        toline $in1 2
        toline P$group$k 4
    }
}

# Address complements
proc complements {} {
    global line
    set row -5
    frame $row 0.0 1
    well 1.28 2.99
    foreach origin [list $line(PA0) $line(ALB3)] direction {-1 1} near {0 2} {
        frame $row $origin $direction
        set far [expr {$near + 1}]
        set xn [inverter 1.4 1 0.42 2 0.42]
        set xf [inverter 3.0 1 0.42 2 0.42]
        dot [mid 1.4 1] [T 4]
        dot [mid 3.0 1] [T 1]
        track 3 [lx $line(AL$near)] $xn
        track 4 [lx $line(ALB$near)] [mid 1.4 1]
        track 2 [lx $line(AL$far)] $xf
        R m1 [expr {$xf - 0.085}] [T 2] [expr {$xf + 0.085}] [T 3]
        track 1 [lx $line(ALB$far)] [mid 3.0 1]
        toline AL$near 3
        toline ALB$near 4
        toline AL$far 2
        toline ALB$far 1
    }
}

for {set row 0} {$row < $rows} {incr row} {wordrow $row}
for {set k 0} {$k < 4} {incr k} {predecode $k}
complements

# RAILS AND TAPS
# Local interconnect runs under each rail's metal 1, so that source strips join the rail without contacts of their own.
set bottom [expr {$y0 - 5 * $pitch - 0.45}]
set top [expr {$y0 + $rows * $pitch + 0.2}]
for {set k -5} {$k <= $rows} {incr k} {
    set y [expr {$y0 + $k * $pitch}]
    set vss [expr {$k % 2 == 0}]
    r m1 [expr {$xleft + 0.05}] [expr {$y - 0.2}] $xright [expr {$y + 0.2}]
    r li [expr {$xleft + 0.05}] [expr {$y - 0.085}] $xright [expr {$y + 0.085}]
    for {set x [expr {$xleft + 0.2}]} {$x < $xright - 0.15} {set x [expr {$x + 0.48}]} {rc mcon $x $y 0.17 0.17}
    foreach x $taps {
        rc [expr {$vss ? "psd" : "nsd"}] $x $y 0.5 0.4
        rc [expr {$vss ? "psc" : "nsc"}] $x $y 0.17 0.17
    }
    foreach {x net} $straps {
        if {($net eq "VSS") == $vss} {via1 $x $y v v}
    }
}

# WORDLINE STRAPS
# The straps cross the replica column and meet the array's straps at x = 0.
for {set row 0} {$row < $rows} {incr row} {
    set y $wordline($row)
    via1 $xdrive $y h v
    via2 $xdrive $y
    r m3 [expr {$xdrive - 0.165}] [expr {$y - 0.17}] 0.0 [expr {$y + 0.17}]
}

# SUPPLY STRAPS AND LINES
foreach {x net} $straps {r m2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top}
foreach name {AL0 AL1 AL2 AL3 WLEN CLAMP} {lappend reach($name) $bottom}
foreach name [array names reach] {
    set ys [lsort -real $reach($name)]
    r m2 [expr {$line($name) - 0.07}] [lindex $ys 0] [expr {$line($name) + 0.07}] [lindex $ys end]
}

# PORTS
foreach name {AL0 AL1 AL2 AL3 WLEN CLAMP} {pin $name m2 $line($name) [expr {$bottom + 0.3}]}
for {set row 0} {$row < $rows} {incr row} {pin WL$row m3 -0.3 $wordline($row)}
foreach {x net} [lrange $straps 0 3] {set strap($net) $x}
pin VDDP m2 $strap(VDDP) [expr {$bottom + 0.3}]
pin VSS m2 $strap(VSS) [expr {$bottom + 0.3}]

# OUTPUT
file mkdir $out
puts "rowdec: x [format %.3f $xleft] to 0, y [format %.3f $bottom] to [format %.3f $top] um"
gds write $out/rowdec.gds
quit -noprompt
