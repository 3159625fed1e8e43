#!/usr/bin/env tclsh

set out [open [lindex $argv 0] w]
puts $out "# Typed out by scripts/rowdec.tcl; edit that script, then run it again."

set wls {}
for {set row 0} {$row < 16} {incr row} { lappend wls WL$row }
puts $out "port in AL0 AL1 AL2 AL3 WLEN CLAMP"
puts $out "port out $wls"
puts $out "port inout VDDP VSS"

puts $out "\n# ADDRESS COMPLEMENTS"
for {set bit 0} {$bit < 4} {incr bit} {
    puts $out "M pinv$bit pfet_01v8 ALB$bit AL$bit VDDP VDDP 0.84 0.15   # drives two predecode gates, settles in the setup time"
    puts $out "M ninv$bit nfet_01v8 ALB$bit AL$bit VSS VSS 0.42 0.15"
}

# predecoder: group A from AL1:AL0, group B from AL3:AL2
foreach group {A B} low {0 2} {
    set high [expr {$low + 1}]
    puts $out "\n# PREDECODER $group"
    for {set code 0} {$code < 4} {incr code} {
        set in0 [expr {$code & 1 ? "AL$low" : "ALB$low"}]
        set in1 [expr {$code & 2 ? "AL$high" : "ALB$high"}]
        set bar P${group}B$code
        set line P$group$code
        puts $out "M pn${group}${code}a pfet_01v8 $bar $in0 VDDP VDDP 0.84 0.15"
        puts $out "M pn${group}${code}b pfet_01v8 $bar $in1 VDDP VDDP 0.84 0.15"
        puts $out "M nn${group}${code}a nfet_01v8 $bar $in1 S${group}$code VSS 0.84 0.15   # series pair at twice the inverter width"
        puts $out "M nn${group}${code}b nfet_01v8 S${group}$code $in0 VSS VSS 0.84 0.15"
        puts $out "M pd${group}${code} pfet_01v8 $line $bar VDDP VDDP 1.68 0.15   # four row gates and their wire"
        puts $out "M nd${group}${code} nfet_01v8 $line $bar VSS VSS 0.84 0.15"
    }
}

puts $out "\n# ROWS"
puts $out "# WLEN is the top device of each row stack, next to WLB, because it arrives after the predecoded address."
for {set row 0} {$row < 16} {incr row} {
    set a PA[expr {$row % 4}]
    set b PB[expr {$row / 4}]
    puts $out ""
    puts $out "M pr${row}e pfet_01v8 WLB$row WLEN VDDP VDDP 1.68 0.15   # one pull-up restores WLB quickly when WLEN falls"
    puts $out "M pr${row}a pfet_01v8 WLB$row $a VDDP VDDP 0.42 0.15"
    puts $out "M pr${row}b pfet_01v8 WLB$row $b VDDP VDDP 0.42 0.15"
    puts $out "M nr${row}e nfet_01v8 WLB$row WLEN X${row}a VSS 1.26 0.15   # three in series, each three times the minimum width"
    puts $out "M nr${row}a nfet_01v8 X${row}a $a X${row}b VSS 1.26 0.15"
    puts $out "M nr${row}b nfet_01v8 X${row}b $b VSS VSS 1.26 0.15"
    puts $out "M pw${row} pfet_01v8 WL$row WLB$row VDDP VDDP 4.8 0.15   # 90 % within 0.4 ns at sf_cold into the extracted row and its strap"
    puts $out "M nw${row} nfet_01v8 WL$row WLB$row VSS VSS 3.5 0.15   # drops the wordline and its 26 fF of extracted wire as ISO_B rises"
    puts $out "M nc${row} nfet_01v8 WL$row CLAMP VSS VSS 0.84 0.15   # gate from VDD, holds WL below 0.1 V while VDDP ramps"
}
close $out
