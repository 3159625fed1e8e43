set pulldown 0.84
set access 0.42
set pullup 0.42
set width 5.0
set height 2.54                         ;# keeps the pull-ups' HVT implant 0.4 um from the mirrored row's
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# Contacts on the shared rails keep 0.18 um inside the cell. A contact split over the boundary would be
# written without its cut in a cell alone, and the mirrored neighbour's mcons must stay 0.19 um away.
set inset 0.18
set yword 0.885
set yvdd [expr {$height - $inset}]

# T side as drawn; the TB side is its mirror image about the middle of the cell
proc mx {side x} {
    global width
    expr {$side eq "t" ? $x : $width - $x}
}

proc rs {side layer x1 y1 x2 y2} {r $layer [mx $side $x1] $y1 [mx $side $x2] $y2}
proc rcs {side layer x y w h} {rc $layer [mx $side $x] $y $w $h}

# Contact centres across a diffusion, 0.42 um apart from its right end
proc across {x1 x2} {
    set centres {}
    for {set x [expr {$x2 - 0.21}]} {$x >= $x1 + 0.205} {set x [expr {$x - 0.42}]} {lappend centres $x}
    return $centres
}

# Horizontal local interconnect over contacts in a row, each end 0.08 um past the last contact
proc libar {side xs y {bottom ""}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.165}]
    if {$bottom eq ""} {set bottom [expr {$y - 0.085}]}
    rs $side li $x1 $bottom $x2 [expr {$y + 0.085}]
}

# Gate contact on a horizontal poly line, pad long along the line
proc gatecontact {side x y} {
    rcs $side poly $x $y 0.33 0.27
    rcs $side pc $x $y 0.17 0.17
}

cellname create bitcell
load bitcell
snap internal

# HALF CELL
proc half {side} {
    global pulldown access pullup height inset yvdd

    # pull-down and access device in one diffusion under the bitline
    set xbit 1.54
    set xright [expr {$xbit + $access / 2}]
    set xleft [expr {$xright - $pulldown}]
    set contacts [across $xleft $xright]
    rs $side ndiff $xleft 0 $xright 0.735
    rs $side ndiff [expr {$xbit - $access / 2}] 0.735 $xright 1.225
    foreach x $contacts {
        rcs $side ndc $x $inset 0.17 0.17
        rcs $side mcon $x $inset 0.17 0.17
        rcs $side ndc $x 0.61 0.17 0.17
    }
    libar $side $contacts $inset 0

    # storage node: the contacts between the two gates, up to the pull-up drain
    set xnode 1.12
    libar $side [concat $contacts $xnode] 0.61
    rs $side li [expr {$xnode - 0.085}] 0.61 [expr {$xnode + 0.085}] 2.035

    # pull-down gate, contacted towards the middle of the cell
    set xgate 2.1
    rs $side poly [expr {$xleft - 0.13}] 0.32 $xgate 0.47
    gatecontact $side $xgate 0.395
    rs $side li [expr {$xgate - 0.085}] 0.23 [expr {$xgate + 0.085}] 2.25

    # bitline contact
    rcs $side ndc $xbit 1.1 0.17 0.17
    rcs $side li $xbit 1.1 0.17 0.33
    rcs $side mcon $xbit 1.1 0.17 0.17
    via1 [mx $side $xbit] 1.1

    # pull-up
    set xup [expr {$xnode - $pullup / 2}]
    rs $side pdiff $xup 1.745 [expr {$xup + $pullup}] $height
    rs $side poly [expr {$xup - 0.13}] 2.01 $xgate 2.16
    rs $side pfethvt $xup 2.01 [expr {$xup + $pullup}] 2.16
    gatecontact $side $xgate 2.085
    rcs $side pdc $xnode 1.87 0.17 0.17
    rcs $side pdc $xnode $yvdd 0.17 0.17
    rs $side li [expr {$xnode - 0.165}] [expr {$yvdd - 0.085}] [expr {$xnode + 0.165}] $height
    rcs $side mcon $xnode $yvdd 0.17 0.17

    # substrate and well taps at the cell edge, shared with the next column
    rs $side psd 0 0 0.6 0.375
    rcs $side psc 0.395 $inset 0.17 0.17
    rs $side li 0.31 0 0.48 0.345
    rcs $side mcon 0.395 $inset 0.17 0.17
    rs $side nsd 0 [expr {$height - 0.375}] 0.6 $height
    rcs $side nsc 0.395 $yvdd 0.17 0.17
    rs $side li 0.31 [expr {$height - 0.345}] 0.48 $height
    rcs $side mcon 0.395 $yvdd 0.17 0.17
}

half t
half b
r nwell -0.2 1.565 [expr {$width + 0.2}] [expr {$height + 0.2}]

# CROSS COUPLING
# Each node reaches the other side's gate line on metal 1, T below the bitline contacts and TB above them.
foreach side {t b} y {0.61 1.65} {
    set x1 [mx $side 1.12]
    set x2 [mx $side 2.9]
    rc mcon $x1 $y 0.17 0.17
    rc mcon $x2 $y 0.17 0.17
    r m1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# WORDLINE
r poly 0 0.81 $width 0.96
rc poly 0.6 $yword 0.33 0.27
rc pc 0.6 $yword 0.17 0.17
rc li 0.6 $yword 0.17 0.33
rc mcon 0.6 $yword 0.17 0.17
via1 0.6 $yword
via2 0.6 $yword
r m3 0 [expr {$yword - 0.17}] $width [expr {$yword + 0.17}]

# RAILS AND STRAPS
# VSS joins the metal 2 straps at the column edges, which continue those of the slice; VDD has a strap in the middle.
# The via pads reach the rail's centre line and merge with the mirrored neighbour's, which leaves no notch.
r m1 0 -0.35 $width 0.35
r m1 0 [expr {$height - 0.35}] $width [expr {$height + 0.35}]
r m2 0 0 0.14 $height
r m2 [expr {$width - 0.14}] 0 $width $height
foreach x [list 0.175 [expr {$width - 0.175}]] {
    via1 $x $inset
    r m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $inset
}
r m2 2.43 0 2.57 $height
via1 2.5 $yvdd
r m2 2.37 $yvdd 2.63 $height
foreach x {1.54 3.46} {r m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height}

# PORTS AND NODES
pin BL m2 1.54 [expr {$height / 2}]
pin BLB m2 3.46 [expr {$height / 2}]
pin WL m3 2.5 $yword
pin VDD m1 1.8 [expr {$height - 0.15}]
pin VSS m1 1.8 0.15
foreach name {T TB} x {1.12 3.88} {
    box values [i $x] [i 1.3] [i $x] [i 1.3]
    label $name FreeSans 0.1um 0 0 0 c li
}

# OUTPUT
file mkdir $out
puts "bitcell: [format %.3f $width] x [format %.3f $height] um"
gds write $out/bitcell.gds
