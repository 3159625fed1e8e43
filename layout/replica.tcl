set rows 16
set reading 6                           ;# rows 0 to 5 discharge RBL
set left -5.0
set y0 57.85
set out build/layout

# The bit cell is drawn in this session for its paint. Its GDS is written by its own script, so the write is
# skipped here and the output below goes through magic::gds.
proc gds {args} {if {[lindex $args 0] ne "write"} {magic::gds {*}$args}}
source [file join [file dirname [info script]] bitcell.tcl]
rename gds {}

proc e {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    erase $layer
}
proc es {side layer x1 y1 x2 y2} {e $layer [mx $side $x1] $y1 [mx $side $x2] $y2}

# REPLICA CELLS
# Each starts as a flat copy of the bit cell. The RBL side keeps its access device, bitline contact, pull-down
# and node wiring, so RBL sees the neighbours of a bitline. The BLB side keeps its access device as a gate on
# RWL, and the pull-ups and the well go.
proc derive {name} {
    global height yword yvdd
    cellname create $name
    load $name
    box values 0 0 0 0
    getcell bitcell child 0 0 parent 0um 0um
    identify drawing
    select cell drawing
    flatten -doinplace
    select clear
    e labels -1 -1 6 4

    # pull-ups, n-taps and the well
    e nwell -0.5 1.0 5.5 3.0

    # The tap on the decoder's side moves in by its implant's margin, so nothing crosses x = -5.
    e psd -0.5 -0.5 0.125 0.5
    foreach side {t b} {
        foreach layer {pdiff pfethvt pdc} {es $side $layer 0.9 1.7 1.35 2.54}
        foreach layer {pc poly} {es $side $layer 0.7 1.9 2.3 2.3}
        foreach layer {nsc nsd li mcon} {es $side $layer 0 2.1 0.65 2.54}
        foreach layer {li mcon} {es $side $layer 0.95 2.2 1.3 2.54}
    }

    # BLB side: its pull-down and gate line go, so the whole diffusion below the access gate is VSS
    foreach layer {pc poly} {es b $layer 0.7 0.25 2.3 0.55}
    foreach layer {mcon li} {
        es b $layer 1.95 0.2 2.3 2.54
        es b $layer 0.95 0.7 1.3 2.54
    }

    # cross coupling
    # The node's bar ends clear of the RWL contact, and the other bar stays on the pull-down gate line (VDDP).
    e m1 2.23 0.49 3.05 0.73

    # wordline strap and contact
    # The decoder draws the straps over the column, and the poly keeps clear of the cell edges.
    e m3 -1 -1 6 4
    foreach layer {via2 via1 m2 m1 mcon li pc} {e $layer 0.4 0.6 0.8 1.2}
    e poly -0.5 0.6 0.8 1.2
    e poly 3.85 0.6 5.5 1.2

    # old VDD strap via and BLB via
    foreach layer {via1 m2} {
        e $layer 2.3 2.1 2.7 2.54
        e $layer 3.3 0.9 3.62 1.3
    }
    e m1 0 2.19 0.14 2.89
    e m1 4.86 2.19 5.0 2.89

    # REBUILT PAINT
    # Contacts that were erased above took their local interconnect with them.
    rs t li 1.035 1.7 1.205 2.035
    rs t li 2.015 1.9 2.185 $height
    r m1 1.955 1.535 4.025 1.765
    rc mcon [mx t 2.1] $yvdd 0.17 0.17

    # rails and straps
    # The rail on the VDD side carries VDDP and stops 0.14 um short of the array's VDD rail.
    r m1 0.14 [expr {$height - 0.35}] 4.86 [expr {$height + 0.35}]
    foreach x {2.5 3.46} {r m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height}
    via1 3.46 $yvdd
    r m2 3.33 $yvdd 3.59 $height

    # BLB-side access device: gate on RWL, drain on VSS
    rc poly 2.5 $yword 0.33 0.27
    rc pc 2.5 $yword 0.17 0.17
    rc li 2.5 $yword 0.17 0.33
    rc mcon 2.5 $yword 0.17 0.17
    via1 2.5 $yword
    rc li 3.46 1.1 0.17 0.33
    rc mcon 3.46 1.1 0.17 0.17
    r m1 3.33 0 3.59 1.265
    r poly 1.2 [expr {$yword - 0.075}] 3.85 [expr {$yword + 0.075}]
}

# A discharging cell: the RBL access device shares the poly line on RWL, and the pull-down gate is on VDDP.
derive replica_read

# An idle cell: the RBL access device is cut from RWL and held off on VSS through the bit cell's wordline
# contact. Its pull-down stays on, so the cell leaks into RBL like one that stores a 0 there.
derive replica_idle
e poly 1.95 0.6 2.2 1.2
r poly 0.435 [expr {$yword - 0.075}] 1.95 [expr {$yword + 0.075}]
rc poly 0.6 $yword 0.33 0.27
rc pc 0.6 $yword 0.17 0.17
rc li 0.6 $yword 0.17 0.33
rc mcon 0.6 $yword 0.17 0.17
r m1 0.47 0 0.73 [expr {$yword + 0.165}]

# COLUMN
# Only VSS reaches the left edge at x = -5.
cellname create replica
load replica
for {set row 0} {$row < $rows} {incr row} {
    set cell [expr {$row < $reading ? "replica_read" : "replica_idle"}]
    set y [expr {$y0 + $row * $height}]
    box values 0 0 0 0
    if {$row % 2 == 0} {
        getcell $cell child 0 0 parent [um $left] [um $y]
    } else {
        getcell $cell v child 0 0 parent [um $left] [um [expr {$y + $height}]]
    }
    identify row$row
}
set top [expr {$y0 + $rows * $height}]

# FOOT
# The precharge PMOS sits in a VDDP well that joins the slice tile's at x = 0, and the ten dummy gates hang on
# RWL below it. Every line leaves on metal 2 at the bottom edge.
set bottom 51.3
set xrbl [expr {$left + 1.54}]
set xrwl [expr {$left + 2.5}]
set xvddp [expr {$left + 3.46}]
set xpre -4.3
foreach x [list $xrbl $xrwl $xvddp] {r m2 [expr {$x - 0.07}] $bottom [expr {$x + 0.07}] $y0}
r m2 $left $bottom [expr {$left + 0.14}] $y0
r m2 -0.14 $bottom 0 $y0

# precharge
set xgate [expr {$xrbl + 0.215}]
set xsource [expr {$xgate + 0.215}]
r nwell -3.95 55.55 0 57.35
r pdiff [expr {$xrbl - 0.145}] 55.9 [expr {$xsource + 0.145}] 56.9
r poly [expr {$xgate - 0.075}] 55.4 [expr {$xgate + 0.075}] 57.03
foreach x [list $xrbl $xsource] {
    foreach y [across 55.9 56.9] {rc pdc $x $y 0.17 0.17}
    r li [expr {$x - 0.085}] 56.105 [expr {$x + 0.085}] 56.855
    rc mcon $x 56.48 0.17 0.17
}
via1 $xrbl 56.48
r nsd -1.85 56.2 -1.23 56.76
rc nsc $xvddp 56.48 0.17 0.17
rc li $xvddp 56.48 0.17 0.33
rc mcon $xvddp 56.48 0.17 0.17
via1 $xvddp 56.48
r m1 [expr {$xsource - 0.13}] 56.335 [expr {$xvddp + 0.13}] 56.625
polycontact $xgate 55.4
rc mcon $xgate 55.4 0.17 0.17
r m1 [expr {$xpre - 0.165}] 55.27 [expr {$xgate + 0.145}] 55.53
via1 $xpre 55.4 h
r m2 [expr {$xpre - 0.07}] $bottom [expr {$xpre + 0.07}] 55.4

# dummy gates
# Five poly lines cross two diffusion strips and are joined on RWL in the middle.
set strips [list [expr {$xrwl - 0.51}] [expr {$xrwl + 0.51}]]
set contacts {}
for {set k 0} {$k <= 5} {incr k} {lappend contacts [expr {54.9 - 0.48 * $k}]}
foreach x $strips {
    r ndiff [expr {$x - 0.21}] 52.355 [expr {$x + 0.21}] 55.045
    foreach y $contacts {rc ndc $x $y 0.17 0.17}
    r li [expr {$x - 0.085}] 51.7 [expr {$x + 0.085}] 55.065
}
for {set k 0} {$k < 5} {incr k} {
    set y [expr {[lindex $contacts $k] - 0.24}]
    r poly [expr {$xrwl - 0.85}] [expr {$y - 0.075}] [expr {$xrwl + 0.85}] [expr {$y + 0.075}]
}
r poly [expr {$xrwl - 0.075}] 52.74 [expr {$xrwl + 0.075}] 54.66
rc poly $xrwl 53.7 0.33 0.27
rc pc $xrwl 53.7 0.17 0.17
rc li $xrwl 53.7 0.17 0.33
rc mcon $xrwl 53.7 0.17 0.17
via1 $xrwl 53.7

# substrate tap and VSS bar under the dummy gates
set ytap 51.85
r psd -4.5 [expr {$ytap - 0.205}] -0.5 [expr {$ytap + 0.205}]
r psc -4.38 [expr {$ytap - 0.085}] -0.62 [expr {$ytap + 0.085}]
r li -4.42 [expr {$ytap - 0.085}] -0.58 [expr {$ytap + 0.085}]
r mcon -4.3 [expr {$ytap - 0.085}] -0.7 [expr {$ytap + 0.085}]
r m1 [expr {$left + 0.045}] [expr {$ytap - 0.145}] -0.045 [expr {$ytap + 0.145}]
via1 [expr {$left + 0.175}] $ytap h
via1 -0.175 $ytap h

# PORTS
pin VSS m2 [expr {$left + 0.07}] [expr {$bottom + 0.3}]
pin PRE_B m2 $xpre [expr {$bottom + 0.3}]
pin RBL m2 $xrbl [expr {$bottom + 0.3}]
pin RWL m2 $xrwl [expr {$bottom + 0.3}]
pin VDDP m2 $xvddp [expr {$bottom + 0.3}]

# OUTPUT
file mkdir $out
puts "replica: x [format %.2f $left] to 0, y [format %.2f $bottom] to [format %.2f $top] um"
magic::gds write $out/replica.gds
quit -noprompt
