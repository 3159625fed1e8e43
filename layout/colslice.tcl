set lfix 0.3                   ;# fix_l and fix_r length, set against the extracted latch node load
set width 5.0
set out build/layout

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc pitch {l nf} {expr {$nf > 1 && $l < 0.19 ? 0.48 : $l + 0.29}}
proc strip {l nf x j} {expr {$x + ($j - $nf / 2.0) * [pitch $l $nf]}}
proc finger {l nf x k} {expr {$x + ($k - ($nf - 1) / 2.0) * [pitch $l $nf]}}

# The kit's generator draws each size once; every device is a placed copy with its origin at the centre.
# Gate contacts are left off the generated cells and drawn here, so that each gate is contacted where its wiring needs it.
proc device {name model w l nf x y {orient 0}} {
    global generated
    set key "$model $w $l $nf"
    if {![info exists generated($key)]} {
        load colslice_parts
        box values 0 0 0 0
        set tag part[array size generated]
        magic::gencell sky130::sky130_fd_pr__$model $tag w $w l $l nf $nf guard 0 topc 0 botc 0 min_allc 0
        set generated($key) [instance list celldef $tag]
        load colslice
    }
    box values 0 0 0 0
    getcell $generated($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc m3pad {x y} {rc m3 $x $y 0.49 0.49}

# A gate contact carried up to metal 2 (or 3)
proc gatestack {x y {top 2}} {
    polycontact $x $y
    mcon $x $y
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
}

# Poly bar across the finger ends, on the side given by dir (-1 below the diffusion edge, +1 above)
proc gatebar {x1 x2 edge dir} {
    r poly $x1 [expr {$edge + $dir * 0.075}] $x2 [expr {$edge + $dir * 0.5}]
}

proc vm1 {x y1 y2 {w 0.23}} {r m1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc vli {x y1 y2} {r li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2}
proc hli {x1 x2 y} {r li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]}
proc hm1 {x1 x2 y {h 0.26}} {r m1 [expr {min($x1, $x2) - 0.07}] [expr {$y - $h / 2}] [expr {max($x1, $x2) + 0.07}] [expr {$y + $h / 2}]}
proc hm2 {x1 x2 y {h 0.14}} {r m2 [expr {min($x1, $x2) - 0.07}] [expr {$y - $h / 2}] [expr {max($x1, $x2) + 0.07}] [expr {$y + $h / 2}]}
proc vm2 {x y1 y2} {r m2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2}
proc hm3 {y} {global width; r m3 0 [expr {$y - 0.17}] $width [expr {$y + 0.17}]}

# Tap strip and full-width rail; VSS joins the metal 2 straps and VDDP the metal 4 straps on the slice edges
proc rail {y net} {
    global width
    if {$net eq "VDDP"} {set tap nsd; set cont nsc} else {set tap psd; set cont psc}
    r $tap 0.315 [expr {$y - 0.205}] [expr {$width - 0.315}] [expr {$y + 0.205}]
    r $cont 0.435 [expr {$y - 0.085}] [expr {$width - 0.435}] [expr {$y + 0.085}]
    r li 0.355 [expr {$y - 0.085}] [expr {$width - 0.355}] [expr {$y + 0.085}]
    r mcon 0.52 [expr {$y - 0.085}] [expr {$width - 0.52}] [expr {$y + 0.085}]
    r m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    if {$net eq "VSS"} {
        via1 0.2 $y
        via1 [expr {$width - 0.2}] $y
    } else {
        foreach x [list 0.45 [expr {$width - 0.45}]] edge {0.0 1.0} xv [list 0.25 [expr {$width - 0.25}]] {
            via1 $x $y
            via2 $x $y
            r m3 [expr {$edge * $width}] [expr {$y - 0.245}] $x [expr {$y + 0.245}]
            rc m3 $x $y 0.33 0.49
            via3 $xv $y
        }
    }
}

# Strip to rail
proc torail {x edge rail} {vm1 $x $edge $rail 0.14}

cellname create colslice_parts
cellname create colslice
load colslice
snap internal

# TRIM CODE BUFFERS
# Five stages, each an NMOS row and a PMOS row with their outputs joined in the middle and the rails outside.
# Metal 2 tracks run through all stages, shared by an input and an output that starts above it:
#   0.82 HALF_B  1.24 C3/CT3  1.66 CT1  2.08 CT2  2.50 CT0  2.92 C1/CB2  3.34 CB0  3.76 C0/CB1  4.18 C2/CB3
set height 4.1
set rails {}
for {set k 0} {$k <= 5} {incr k} {lappend rails [expr {0.45 + $k * $height}]}
foreach k {0 1 2 3 4 5} net {VSS VDDP VSS VDDP VSS VDDP} {rail [lindex $rails $k] $net}

proc stage {k} {
    global rails
    set ya [lindex $rails $k]
    set yb [lindex $rails [expr {$k + 1}]]
    set nbottom [expr {$k % 2 == 0}]
    if {$nbottom} {
        set wbot 0.65; set wtop 1.0
    } else {
        set wbot 1.0; set wtop 0.65
    }
    set ebot [expr {$ya + 0.87}]
    set etop [expr {$yb - 0.87}]
    set cbot [expr {$ebot + $wbot / 2}]
    set ctop [expr {$etop - $wtop / 2}]
    set mid [expr {($ebot + $wbot + $etop - $wtop) / 2}]
    return [list $ya $yb $nbottom $wbot $wtop $ebot $etop $cbot $ctop $mid]
}

# Place one stage device in both rows; sources listed go to the rails, the others to the middle
proc stagepair {name k nf x sources mids} {
    lassign [stage $k] ya yb nbottom wbot wtop ebot etop cbot ctop mid
    if {$nbottom} {
        device ${name}_n nfet_01v8 $wbot 0.15 $nf $x $cbot
        device ${name}_p pfet_01v8 $wtop 0.15 $nf $x $ctop
    } else {
        device ${name}_p pfet_01v8 $wbot 0.15 $nf $x $cbot
        device ${name}_n nfet_01v8 $wtop 0.15 $nf $x $ctop
    }
    foreach j $sources {
        set sx [strip 0.15 $nf $x $j]
        torail $sx $ebot $ya
        torail $sx $etop $yb
    }
    foreach j $mids {
        set sx [strip 0.15 $nf $x $j]
        vm1 $sx [expr {$ebot + $wbot - 0.1}] [expr {$etop - $wtop + 0.1}]
    }
}

# Gate bars in both gate zones, over fingers k1..k2 and reaching x
proc stagebar {k nf x k1 k2 px} {
    lassign [stage $k] ya yb nbottom wbot wtop ebot etop
    set x1 [expr {min([finger 0.15 $nf $x $k1] - 0.075, $px - 0.165)}]
    set x2 [expr {max([finger 0.15 $nf $x $k2] + 0.075, $px + 0.165)}]
    gatebar $x1 $x2 $ebot -1
    gatebar $x1 $x2 $etop 1
}

# Input contacts in both gate zones, joined by a metal 2 line through the stage
proc stageinput {k px} {
    lassign [stage $k] ya yb nbottom wbot wtop ebot etop
    gatestack $px [expr {$ebot - 0.32}]
    gatestack $px [expr {$etop + 0.32}]
    vm2 $px [expr {$ebot - 0.32}] [expr {$etop + 0.32}]
}

# An output strip feeding a gate of the same row through local interconnect under the rail-side metal
proc stagefeed {k sx px} {
    lassign [stage $k] ya yb nbottom wbot wtop ebot etop
    polycontact $px [expr {$ebot - 0.32}]
    polycontact $px [expr {$etop + 0.32}]
    vli $sx [expr {$ebot - 0.405}] [expr {$ebot + 0.1}]
    vli $sx [expr {$etop - 0.1}] [expr {$etop + 0.405}]
    hli $sx $px [expr {$ebot - 0.32}]
    hli $sx $px [expr {$etop + 0.32}]
}

# Output: middle bus from strip x1..x2 to a via at track t
proc stageout {k x1 x2 t} {
    lassign [stage $k] ya yb nbottom wbot wtop ebot etop cbot ctop mid
    hm1 [expr {min($x1, $x2, $t)}] [expr {max($x1, $x2, $t)}] $mid
    via1 $t $mid h v
}

# bit 0 and the half-step buffer
set x0 2.86
stagepair b0 0 2 $x0 {1} {0 2}
stagebar 0 2 $x0 1 1 3.76
stageinput 0 3.76
stagebar 0 2 $x0 0 0 2.43
stagefeed 0 [strip 0.15 2 $x0 2] 2.43
stageout 0 [strip 0.15 2 $x0 0] [strip 0.15 2 $x0 0] 2.5
stageout 0 [strip 0.15 2 $x0 2] [strip 0.15 2 $x0 2] 3.34
set xh 1.3
stagepair hb 0 1 $xh {1} {0}
stagebar 0 1 $xh 0 0 1.87
stageout 0 [strip 0.15 1 $xh 0] [strip 0.15 1 $xh 0] 0.82
lassign [stage 0] - - - - - ebot etop - - yhalf
foreach y [list [expr {$ebot - 0.32}] [expr {$etop + 0.32}]] {
    gatestack 1.87 $y 3
}
r m3 [expr {1.87 - 0.165}] [expr {$ebot - 0.5}] [expr {1.87 + 0.165}] [expr {$etop + 0.5}]
hm3 $yhalf

# bit 1: true inverter on the left, code inverter on the right
set x1 1.62
stagepair b1 1 4 $x1 {0 2 4} {1 3}
stagebar 1 4 $x1 2 3 2.92
stageinput 1 2.92
stagebar 1 4 $x1 0 1 [strip 0.15 4 $x1 1]
stagefeed 1 [strip 0.15 4 $x1 3] [strip 0.15 4 $x1 1]
stageout 1 [strip 0.15 4 $x1 1] [strip 0.15 4 $x1 1] 1.66
stageout 1 [strip 0.15 4 $x1 3] [strip 0.15 4 $x1 3] 3.76

# bit 2: true inverter on the left, code inverter on the right, one device of eight fingers
set x2 2.62
stagepair b2 2 8 $x2 {0 2 4 6 8} {1 3 5 7}
stagebar 2 8 $x2 4 7 4.18
stageinput 2 4.18
stagebar 2 8 $x2 0 3 [strip 0.15 8 $x2 3]
stagefeed 2 [strip 0.15 8 $x2 5] [strip 0.15 8 $x2 3]
stageout 2 [strip 0.15 8 $x2 1] [strip 0.15 8 $x2 3] 2.08
stageout 2 [strip 0.15 8 $x2 5] [strip 0.15 8 $x2 7] 2.92

# bit 3, code inverter
set x3 2.6
stagepair b3c 3 8 $x3 {0 2 4 6 8} {1 3 5 7}
stagebar 3 8 $x3 0 7 1.24
stageinput 3 1.24
stageout 3 [strip 0.15 8 $x3 1] [strip 0.15 8 $x3 7] 4.18

# bit 3, true inverter
# Its PMOS gates join the NMOS gates across the middle, so that no CB3 bar, which has no CT3 counterpart,
# lies under the trim units.
set x4 2.61
stagepair b3t 4 8 $x4 {0 2 4 6 8} {1 3 5 7}
lassign [stage 4] - - - wbot wtop ebot etop
gatebar [expr {[finger 0.15 8 $x4 0] - 0.075}] [expr {[finger 0.15 8 $x4 7] + 0.075}] $ebot -1
gatestack 4.18 [expr {$ebot - 0.32}]
for {set k 0} {$k < 8} {incr k} {
    set g [finger 0.15 8 $x4 $k]
    r poly [expr {$g - 0.075}] [expr {$ebot + $wbot}] [expr {$g + 0.075}] [expr {$etop - $wtop}]
}
stageout 4 [strip 0.15 8 $x4 1] [strip 0.15 8 $x4 7] 1.24

# Track lines between the stages
set r5 [lindex $rails 5]
proc track {x y1 y2} {vm2 $x $y1 $y2}
set ymid {}
foreach k {0 1 2 3 4} {lappend ymid [lindex [stage $k] 9]}
set ya [expr {$r5 + 0.6}]
set ya2 [expr {$r5 + 1.05}]
set yb [expr {$r5 + 1.5}]
track 3.76 0 [expr {[lindex [stage 0] 6] + 0.32}]
track 2.92 0 [expr {[lindex [stage 1] 6] + 0.32}]
track 4.18 0 [expr {[lindex [stage 2] 6] + 0.32}]
track 1.24 0 [expr {[lindex [stage 3] 6] + 0.32}]
track 0.82 [lindex $ymid 0] $ya
track 2.50 [lindex $ymid 0] $yb
track 3.34 [lindex $ymid 0] $yb
track 1.66 [lindex $ymid 1] $ya
track 3.76 [lindex $ymid 1] $ya
track 2.08 [lindex $ymid 2] $ya2
track 2.92 [lindex $ymid 2] $ya2
track 4.18 [lindex $ymid 3] $yb
track 1.24 [lindex $ymid 4] $yb

# WELLS OF THE CODE BUFFERS
foreach k {0 2} {
    set bottom [expr {[lindex [stage $k] 9] + 0.02}]
    set top [expr {[lindex [stage [expr {$k + 1}]] 9] - 0.02}]
    r nwell 0 $bottom $width $top
}
r nwell 0 [expr {[lindex [stage 4] 9] + 0.02}] $width [expr {$r5 + 0.4}]

# TRIM UNITS
# Each unit device is turned so that its fingers stack upwards, in two columns per latch node with the
# gate bar between them; SL units on the left, SLB units mirrored on the right.
set yu [expr {$r5 + 1.8}]
set xs 1.45
set ut [expr {$yu + 5.13}]

proc unitdev {name nf xc ybot} {
    set h [expr {$nf > 1 ? $nf * 0.48 + 0.29 : 0.73}]
    device $name nfet_01v8 0.42 0.15 $nf $xc [expr {$ybot + $h / 2}] 90
    set ys {}
    for {set j 0} {$j <= $nf} {incr j} {lappend ys [expr {$ybot + $h / 2 - [strip 0.15 $nf 0 $j]}]}
    return $ys
}

# Strips of one unit device joined by vias to a metal 2 line over it
proc unitvias {x ys} {
    foreach y $ys {via1 $x $y h v}
    r m2 [expr {$x - 0.13}] [lindex $ys end] [expr {$x + 0.13}] [lindex $ys 0]
}

# Strips joined by metal 1 to a line beside the column, which reaches down to ylow
proc unitside {xc xline ys ylow} {
    foreach y $ys {r m1 [expr {min($xc, $xline)}] [expr {$y - 0.115}] [expr {max($xc, $xline)}] [expr {$y + 0.115}]}
    vm1 $xline $ylow [expr {[lindex $ys 0] + 0.115}] 0.14
}

foreach side {l r} {
    if {$side eq "l"} {set m 1.0; set o 0.0} else {set m -1.0; set o $width}
    set bar [expr {$o + $m * $xs}]
    set ca [expr {$o + $m * ($xs - 0.485)}]
    set cb [expr {$o + $m * ($xs + 0.485)}]
    set outa [expr {$o + $m * ($xs - 0.905)}]
    set outb [expr {$o + $m * ($xs + 0.905)}]
    # column A: eight units above the half-step unit or its dummy; column B: four, two and one units
    set ys3 [unitdev unit_${side}3 8 $ca [expr {$yu + 1.0}]]
    set ysh [unitdev [expr {$side eq "l" ? "unit_half" : "unit_dummy"}] 1 $ca $yu]
    set ys2 [unitdev unit_${side}2 4 $cb [expr {$yu + 2.92}]]
    set ys1 [unitdev unit_${side}1 2 $cb [expr {$yu + 1.4}]]
    set ys0 [unitdev unit_${side}0 1 $cb [expr {$yu + 0.4}]]
    # gate bar between the columns, contacted above them only: a local interconnect strap along it added 0.46 fF to each node
    r poly [expr {$bar - 0.2}] [expr {$yu + 0.25}] [expr {$bar + 0.2}] [expr {$ut + 0.45}]
    rc pc $bar [expr {$ut + 0.28}] 0.17 0.17
    vli $bar [expr {$ut + 0.115}] [expr {$ut + 0.5}]
    # code line exits
    unitvias $ca $ys3
    vm2 $ca $yb [expr {[lindex $ys3 0] + 0.1}]
    unitside $ca $outa $ysh [expr {$side eq "l" ? $ya : $r5}]
    unitside $cb $bar $ys1 $ya
    unitside $cb $outb $ys2 $ya2
    unitvias $cb $ys0
    vm2 $cb $yb [expr {[lindex $ys0 0] + 0.1}]
}

# channel from the unit exits to the code buffer tracks
hm1 0.545 0.82 $ya
via1 0.82 $ya h v
hm2 0.965 1.24 $yb
hm1 1.45 1.66 $ya
via1 1.66 $ya h v
hm1 2.08 2.355 $ya2
via1 2.08 $ya2 h v
hm2 1.935 2.5 $yb
hm1 2.645 2.92 $ya2
via1 2.92 $ya2 h v
hm2 3.065 3.34 $yb
hm1 3.55 3.76 $ya
via1 3.76 $ya h v
hm2 4.035 4.18 $yb

# FIXED LATCH NODE LOAD
set yj [expr {$ut + 0.4}]
set l8b [expr {$yj + 0.8}]
set l8c [expr {$l8b + 1.0}]
device fix nfet_01v8 2 $lfix 2 2.5 $l8c
set r3 [expr {$l8b + 2.0 + 0.6}]
rail $r3 VSS
foreach j {0 1 2} {torail [strip $lfix 2 2.5 $j] [expr {$l8b + 2.0}] $r3}
foreach k {0 1} x {2.02 2.98} {
    set g [finger $lfix 2 2.5 $k]
    set y [expr {$l8b - 0.32}]
    r poly [expr {$g - $lfix / 2}] [expr {$l8b - 0.5}] [expr {$g + $lfix / 2}] [expr {$l8b - 0.075}]
    polycontact $g $y
    hli $g $x $y
    mcon $x $y
    via1 $x $y
}
# latch node nets reach the unit gate bars
foreach x {2.02 2.98} bar [list $xs [expr {$width - $xs}]] {
    vm2 $x $yj [expr {$l8b - 0.32}]
    hm2 $x $bar $yj
    via1 $bar $yj
    mcon $bar $yj
    rc li $bar $yj 0.17 0.33
}

# TAIL, OUTPUT INVERTERS (NMOS)
set l6b [expr {$r3 + 0.87}]
set l6c [expr {$l6b + 0.42}]
set l6t [expr {$l6b + 0.84}]
device tail nfet_01v8 0.5 0.15 2 2.5 [expr {$l6b + 0.25}]
device out_qbn nfet_01v8 0.84 0.15 1 1.24 $l6c
device out_qn nfet_01v8 0.84 0.15 1 3.76 $l6c 180
foreach x {2.02 2.98} {torail $x $l6b $r3}
torail 1.46 $l6b $r3
torail 3.54 $l6b $r3
gatebar 2.185 2.815 $l6b -1
gatestack 2.5 [expr {$l6b - 0.32}] 3
set ysae [expr {$l6b - 0.32}]
hm3 $ysae
# outputs to the metal 4 lines
foreach xs0 {1.02 3.98} x4 {1.2 3.8} {
    via1 $xs0 $l6c
    hm2 $xs0 $x4 $l6c
    via2 $x4 $l6c
    via3 $x4 $l6c
    m3pad $x4 $l6c
}

# LOAD ON THE TAIL NODE
set l7b [expr {$l6t + 0.65}]
set l7t [expr {$l7b + 2.0}]
device load nfet_01v8 2 1 2 2.5 [expr {$l7b + 1.0}]
vm1 2.5 [expr {$l6b + 0.5}] $l7b
set yg [expr {$l7b - 0.32}]
foreach k {0 1} x {2.02 2.98} xo {1.24 3.76} {
    set g [finger 1 2 2.5 $k]
    polycontact $g $yg
    hli $g $x $yg
    mcon $x $yg
    via1 $x $yg
    # the output inverter on the same node shares this gate poly
    r poly [expr {$xo - 0.075}] $l6t [expr {$xo + 0.075}] $yg
    r poly [expr {min($xo, $g) - 0.165}] [expr {$yg - 0.135}] [expr {max($xo, $g) + 0.165}] [expr {$l7b - 0.075}]
}

# PAIR
# Each node's two fingers share one drain strip (AABB), so SL and SLB carry one strip of the same size each.
set l5b [expr {$l7t + 0.75}]
set l5t [expr {$l5b + 2.0}]
device pair nfet_01v8 2 0.3 6 2.5 [expr {$l5b + 1.0}]
set tbus [expr {$l5b - 0.3}]
r m1 0.66 [expr {$tbus - 0.16}] 4.34 [expr {$tbus + 0.16}]
foreach j {0 1 3 5 6} {vm1 [strip 0.3 6 2.5 $j] $tbus $l5b 0.14}
foreach x {1.21 2.5 3.79} {vm1 $x $l7t $tbus 0.14}
# the end dummies share the outer tail strips, so they are tied to the tail node
foreach k {0 5} j {0 6} {
    set g [finger 0.3 6 2.5 $k]
    set sx [strip 0.3 6 2.5 $j]
    set y [expr {$l5b - 0.275}]
    r poly [expr {$g - 0.15}] [expr {$l5b - 0.41}] [expr {$g + 0.15}] [expr {$l5b - 0.075}]
    polycontact $g $y
    vli $sx $y [expr {$l5b + 0.1}]
    hli $sx $g $y
}

# CROSS COUPLING
# The pull-ups have a shorter gate and finger pitch than the pair, so poly bars in the gap join each node's gates.
set lpu 0.15
set l4b [expr {$l5t + 0.65}]
set l4t [expr {$l4b + 0.5}]
device pullup pfet_01v8 0.5 $lpu 6 2.5 [expr {$l4b + 0.25}]
foreach x {1.91 3.09} xp [list [strip $lpu 6 2.5 2] [strip $lpu 6 2.5 4]] {
    r m1 [expr {min($x, $xp) - 0.115}] $l5t [expr {max($x, $xp) + 0.115}] $l4b
}
foreach k1 {1 3} {
    set k2 [expr {$k1 + 1}]
    r poly [expr {[finger 0.3 6 2.5 $k1] - 0.15}] [expr {$l5t + 0.075}] [expr {[finger 0.3 6 2.5 $k2] + 0.15}] [expr {$l5t + 0.28}]
    r poly [expr {[finger $lpu 6 2.5 $k1] - $lpu / 2}] [expr {$l5t + 0.15}] [expr {[finger $lpu 6 2.5 $k2] + $lpu / 2}] [expr {$l4b - 0.075}]
}
foreach x {1.91 3.09} {via1 $x [expr {$l5b + 1.0}]}
hm2 1.91 2.02 [expr {$l5b + 1.0}]
hm2 2.98 3.09 [expr {$l5b + 1.0}]

# The nodes cross above the pull-ups, clear of the tail strip of the pair, and join their metal 2 lines there.
# SLB's run lies below SL's, and the upper run sees more of the rail, so SLB's gate runs on past its contact
# and its run past its via to give both nodes the same load.
set ya1 [expr {$l4t + 0.32}]
set yb1 [expr {$ya1 + 0.34}]
foreach k {2 3} y [list $ya1 $yb1] top [list [expr {$yb1 + 0.25}] $yb1] x {2.98 2.02} end {3.25 2.02} {
    set g [finger $lpu 6 2.5 $k]
    r poly [expr {$g - $lpu / 2}] $l4t [expr {$g + $lpu / 2}] $top
    polycontact $g $y
    hli $g $end $y
    mcon $x $y h
    via1 $x $y h v
}

# PULL-UPS, TAIL RESET
set r2 [expr {$l4t + 1.17}]
rail $r2 VDDP
# a pad on the middle strip screens the lower run from the tail and SAE lines below
r li 2.275 [expr {$l4t - 0.15}] 2.725 [expr {$l4t + 0.02}]
foreach j {0 1 3 5 6} {torail [strip $lpu 6 2.5 $j] $l4t $r2}
foreach k {0 5} j {0 6} {
    set g [finger $lpu 6 2.5 $k]
    set sx [strip $lpu 6 2.5 $j]
    set y [expr {$l4t + 0.32}]
    r poly [expr {$g - $lpu / 2}] [expr {$l4t + 0.075}] [expr {$g + $lpu / 2}] [expr {$l4t + 0.45}]
    polycontact $g $y
    vli $sx [expr {$l4t - 0.1}] $y
    hli $sx $g $y
}
set l3b [expr {$r2 + 0.6}]
set l3t [expr {$l3b + 0.5}]
device rst_tail pfet_01v8 0.5 0.15 2 2.5 [expr {$l3b + 0.25}]
foreach x {2.02 2.98} {torail $x $l3b $r2}
via1 2.5 [expr {$l3b + 0.25}]
via1 2.5 [expr {$l5b + 1.0}]
vm2 2.5 [expr {$l5b + 1.0}] [expr {$l3b + 0.25}]

# LATCH NODE EQUALIZER, OUTPUT INVERTERS (PMOS)
set yc [expr {$l3t + 0.325}]
set l2b [expr {$l3t + 0.65}]
device eq_sl pfet_01v8 1 0.15 1 2.5 [expr {$l2b + 0.5}]
device out_qbp pfet_01v8 0.84 0.15 1 1.4 [expr {$l2b + 0.42}]
device out_qp pfet_01v8 0.84 0.15 1 3.6 [expr {$l2b + 0.42}] 180
r poly 2.185 [expr {$l3t + 0.075}] 2.815 [expr {$l2b - 0.075}]
gatestack 2.5 $yc 3
# PRE_B reaches this row and the reset row on metal 4 from the precharge row, so both keep short metal 3 pieces
r m3 1.685 [expr {$yc - 0.17}] 3.315 [expr {$yc + 0.17}]
foreach xo {1.4 3.6} x {2.02 2.98} {
    r poly [expr {$xo - 0.075}] $yc [expr {$xo + 0.075}] $l2b
    polycontact $xo $yc
    hli $xo $x $yc
    mcon $x $yc
    via1 $x $yc
}
foreach xs0 {2.28 2.72} x {2.02 2.98} {
    via1 $xs0 [expr {$l2b + 0.5}]
    hm2 $xs0 $x [expr {$l2b + 0.5}] 0.33
}
set l2c [expr {$l2b + 0.42}]
foreach xs0 {1.18 3.82} x4 {1.2 3.8} {
    via1 $xs0 $l2c
    via2 $x4 $l2c
    via3 $x4 $l2c
    m3pad $x4 $l2c
}
set r1 [expr {$l2b + 1.0 + 0.6}]
rail $r1 VDDP
foreach x {1.62 3.38} {torail $x [expr {$l2b + 0.84}] $r1}

# ISOLATION AND LATCH NODE RESET
set l1b [expr {$r1 + 1.05}]
set l1t [expr {$l1b + 2.0}]
device isorst pfet_01v8 2 0.15 4 2.5 [expr {$l1b + 1.0}]
torail 2.5 $l1b $r1
gatebar 2.125 2.875 $l1b -1
set yp [expr {$l1b - 0.32}]
polycontact 2.5 $yp
hli 1.4 3.6 $yp
foreach x {1.4 3.6} {
    mcon $x $yp
    via1 $x $yp
    via2 $x $yp
}
r m3 1.235 [expr {$yp - 0.17}] 3.765 [expr {$yp + 0.17}]
foreach x {2.02 2.98} {via1 $x [expr {$l1b + 1.0}]}
foreach k {0 3} x {2.1 2.9} {
    set g [finger 0.15 4 2.5 $k]
    set y [expr {$l1t + 0.32}]
    r poly [expr {$g - 0.075}] [expr {$l1t + 0.075}] [expr {$g + 0.075}] $y
    polycontact $g $y
    hli $g $x $y
    mcon $x $y
    via1 $x $y
    via2 $x $y
}
set yiso [expr {$l1t + 0.32}]
hm3 $yiso

# latch node lines
foreach x {2.02 2.98} {vm2 $x [expr {$l8b - 0.32}] [expr {$l1b + 1.0}]}

# WELL OF THE LATCH
r nwell 0 [expr {$l5t + 0.355}] $width [expr {$l1t + 0.35}]

# WRITE DRIVER
set rw [expr {$l1t + 0.9}]
rail $rw VSS
set l0b [expr {$rw + 0.87}]
set l0t [expr {$l0b + 2.0}]
device write_n nfet_01v8 2 0.15 4 2.5 [expr {$l0b + 1.0}]
torail 2.5 $l0b $rw
foreach k {0 3} x {2.1 2.9} {
    set g [finger 0.15 4 2.5 $k]
    set y [expr {$l0b - 0.32}]
    r poly [expr {$g - 0.075}] $y [expr {$g + 0.075}] [expr {$l0b - 0.075}]
    polycontact $g $y
    hli $g $x $y
    mcon $x $y
    via1 $x $y
    via2 $x $y
}
set ywen [expr {$l0b - 0.32}]
hm3 $ywen
set wpb [expr {$l0t + 0.95}]
device write_p pfet_01v8 1 0.15 2 2.5 [expr {$wpb + 0.5}]
foreach x {2.02 2.98} {vm1 $x $l0t $wpb}
foreach x {2.26 2.74} {r poly [expr {$x - 0.075}] $l0t [expr {$x + 0.075}] $wpb}
set yd1 [expr {$l0t + 0.275}]
set yd2 [expr {$l0t + 0.615}]
polycontact 2.26 $yd1
hli 2.26 2.98 $yd1
mcon 2.98 $yd1
polycontact 2.74 $yd2
hli 2.74 2.5 $yd2
mcon 2.5 $yd2
via1 2.5 $yd2
via2 2.5 $yd2
via3 2.5 $yd2
m3pad 2.5 $yd2

# PRECHARGE
set rt [expr {$wpb + 1.0 + 0.6}]
rail $rt VDDP
torail 2.5 [expr {$wpb + 1.0}] $rt
set t1b [expr {$rt + 0.6}]
device pre_bl pfet_01v8 2 0.15 1 1.32 [expr {$t1b + 1.0}]
device eq_bl pfet_01v8 1 0.15 1 2.5 [expr {$t1b + 0.5}]
device pre_blb pfet_01v8 2 0.15 1 3.68 [expr {$t1b + 1.0}] 180
foreach x {1.10 3.90} {torail $x $t1b $rt}
hm1 1.54 2.28 [expr {$t1b + 0.5}] 0.23
hm1 2.72 3.46 [expr {$t1b + 0.5}] 0.23
r poly 2.425 [expr {$t1b + 1.0}] 2.575 [expr {$t1b + 2.1}]
gatebar 1.245 3.755 [expr {$t1b + 2.0}] 1
set ypre [expr {$t1b + 2.32}]
gatestack 2.5 $ypre 3
hm3 $ypre
set top [expr {$ypre + 0.6}]
r nwell 0 [expr {$l0t + 0.5}] $width $top

# bitlines, straight from the array edge to the isolation devices
foreach x {1.54 3.46} {
    vm2 $x [expr {$l1b + 1.0}] $top
    foreach y [list [expr {$l1b + 1.0}] [expr {$l0b + 1.0}] [expr {$t1b + 1.0}]] {via1 $x $y}
}

# STRAPS AND THROUGH LINES
r m2 0 0 0.14 $top
r m2 [expr {$width - 0.14}] 0 $width $top
# Q and QB run to the far edge on metal 4, so the supply straps keep to the slice edges, away from them
r m4 0 0 0.3 $top
r m4 [expr {$width - 0.3}] 0 $width $top
# the precharge gate line joins the pieces below it through metal 4
foreach x {1.85 3.15} {
    r m4 [expr {$x - 0.15}] [expr {$yc - 0.2}] [expr {$x + 0.15}] [expr {$ypre + 0.2}]
    foreach y [list $yc $yp $ypre] {via3 $x $y}
}
r m4 2.35 0 2.65 [expr {$yd2 + 0.165}]
r m4 1.05 0 1.35 [expr {$l2c + 0.165}]
r m4 3.65 0 3.95 [expr {$l2c + 0.165}]

# PORTS
pin BL m2 1.54 [expr {$top - 0.3}]
pin BLB m2 3.46 [expr {$top - 0.3}]
pin PRE_B m3 0.3 $ypre
pin ISO_B m3 0.3 $yiso
pin SAE m3 0.3 $ysae
pin WEN m3 0.3 $ywen
pin D m4 2.5 0.4
pin C0 m2 3.76 0.3
pin C1 m2 2.92 0.3
pin C2 m2 4.18 0.3
pin C3 m2 1.24 0.3
pin HALF m3 0.3 $yhalf
pin Q m4 3.8 0.4
pin QB m4 1.2 0.4
pin VDDP m1 2.5 $rt
pin VSS m1 2.5 [lindex $rails 0]

# OUTPUT
file mkdir $out
puts "colslice: [format %.3f $width] x [format %.3f $top] um"
gds write $out/colslice.gds

# TILE OF SIXTEEN SLICES
# Wells, rails and the control lines run on across each abutment; every column's own nets are labelled here.
cellname create colslice_tile
load colslice_tile
for {set k 0} {$k < 16} {incr k} {
    box values 0 0 0 0
    getcell colslice child 0 0 parent [um [expr {$k * $width}]] 0um
    identify slice$k
    set x [expr {$k * $width}]
    pin BL_$k m2 [expr {$x + 1.54}] [expr {$top - 0.3}]
    pin BLB_$k m2 [expr {$x + 3.46}] [expr {$top - 0.3}]
    pin D_$k m4 [expr {$x + 2.5}] 0.4
    pin C0_$k m2 [expr {$x + 3.76}] 0.3
    pin C1_$k m2 [expr {$x + 2.92}] 0.3
    pin C2_$k m2 [expr {$x + 4.18}] 0.3
    pin C3_$k m2 [expr {$x + 1.24}] 0.3
    pin Q_$k m4 [expr {$x + 3.8}] 0.4
    pin QB_$k m4 [expr {$x + 1.2}] 0.4
}
pin PRE_B m3 0.3 $ypre
pin ISO_B m3 0.3 $yiso
pin SAE m3 0.3 $ysae
pin WEN m3 0.3 $ywen
pin HALF m3 0.3 $yhalf
pin VDDP m1 2.5 $rt
pin VSS m1 2.5 [lindex $rails 0]
gds write $out/colslice_tile.gds
quit -noprompt
