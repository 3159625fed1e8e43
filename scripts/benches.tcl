#!/usr/bin/env tclsh

set period 10.0       ;# ns, 100 MHz
set march_period 6.0  ;# ns: at 5 ns sf_cold reads wrong bits
set first_edge 20.0   ;# ns, after power-up and reset
set edge 0.1          ;# ns, input edges
set levels {spice/column.spice spice/array.spice spice/core.spice spice/macro.spice}
set trim_netlist build/flow/bazot_trim.spice
set trim_inputs {CAL CODE_SHIFT CODE_LOAD CODE_SI}
set bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set inputs [concat CLK CE WE A0 A1 A2 A3 [lmap bit $bits {string cat DIN $bit}] SLEEP RESET_N]

proc word_pattern {word} {
    return [expr {((($word << 12) | ($word << 8) | ($word << 4) | $word) ^ 0x5A5A) & 0xFFFF}]
}

proc bit_of {value bit} { expr {($value >> $bit) & 1} }

proc ns {value} { format %.4gn $value }

# STIMULUS
# A cycle is a dict: op (read, write, idle), word, data, sleep (level during the cycle), and for
# a read the data that DOUT must show after it.
proc edge_time {index} { expr {$::first_edge + $index * $::period} }

# Levels of each input before every edge; inputs change half a period before the edge, while CLK is low.
proc waveforms {cycles} {
    set levels [dict create]
    foreach name [concat $::inputs CAL_BUSY CAL_FIRE $::trim_inputs] { dict set levels $name {} }
    set index 0
    foreach cycle $cycles {
        set op [dict get $cycle op]
        set word [expr {[dict exists $cycle word] ? [dict get $cycle word] : 0}]
        set data [expr {[dict exists $cycle data] ? [dict get $cycle data] : 0}]
        set values [dict create CE [expr {$op ni {idle fire cal}}] WE [expr {$op eq "write"}] RESET_N 1 \
            CAL_BUSY [expr {$op eq "fire" || [dict exists $cycle busy]}] CAL_FIRE [expr {$op eq "fire"}] \
            CAL [expr {$op eq "cal"}]]
        if {[dict exists $cycle ignored]} {
            dict set values CE 1
            dict set values WE [expr {[dict get $cycle ignored] eq "write"}]
        }
        for {set bit 0} {$bit < 4} {incr bit} { dict set values A$bit [bit_of $word $bit] }
        for {set bit 0} {$bit < 16} {incr bit} { dict set values DIN$bit [bit_of $data $bit] }
        dict for {name value} $values { dict lappend levels $name [list [expr {[edge_time $index] - $::period / 2}] $value] }
        set sleep [expr {[dict exists $cycle sleep] ? [dict get $cycle sleep] : 0}]
        set offset [expr {[dict exists $cycle sleep_offset] ? [dict get $cycle sleep_offset] : -$::period / 2}]
        dict lappend levels SLEEP [list [expr {[edge_time $index] + $offset}] $sleep]
        incr index
    }
    return $levels
}

proc pwl {points} {
    set text "pwl(0 0"
    set level 0
    foreach point $points {
        lassign $point time value
        if {$value == $level} continue
        append text " [ns $time] [expr {$level ? "{vdd}" : 0}] [ns [expr {$time + $::edge}]] [expr {$value ? "{vdd}" : 0}]"
        set level $value
    }
    return "$text)"
}

# The clock runs from 0 ns; with a stop index it stays low from that edge on.
proc clock_pwl {count {stop -1}} {
    set half [expr {$::period / 2}]
    if {$stop < 0} {
        set delay [expr {fmod($::first_edge, $::period)}]
        return "pulse(0 {vdd} [ns $delay] [ns $::edge] [ns $::edge] [ns [expr {$half - $::edge}]] [ns $::period])"
    }
    set points {}
    set last [expr {int(($::first_edge + $stop * $::period) / $::period)}]
    for {set index 1} {$index < $last} {incr index} {
        set time [expr {$index * $::period}]
        lappend points [list $time 1] [list [expr {$time + $half}] 0]
    }
    return [pwl $points]
}

# DECK PARTS
proc deck_head {title {trim 0}} {
    set text "$title\n* Typed out by scripts/benches.tcl; edit that script, then run it again.\n"
    foreach level $::levels { append text ".include $level\n" }
    if {$trim} { append text ".include $::trim_netlist\n" }
    append text "\n* SIMULATION\n"
    append text "* A device whose terminals have not moved keeps its last evaluation; this saves about a sixth of a macro run.\n"
    append text ".option bypass=1\n"
    append text "\n* SUPPLIES\n"
    append text "* The macro and the testbench drivers have their own sources, so the macro's current is measured alone.\n"
    append text "* The supply node is not named vdd: ngspice 45 replaces such a node on the core's long instance line.\n"
    append text "vdd vpwr 0 pwl(0 0 2n {vdd})\n"
    append text "vdrive vdrive 0 pwl(0 0 2n {vdd})\n"
    return $text
}

proc drivers {cycles {skip {}} {clock_stop -1} {extra {}}} {
    set text "\n* INPUT DRIVERS\n"
    set levels [waveforms $cycles]
    foreach name [concat $::inputs $extra] {
        set net [string tolower $name]
        if {$name in $skip} continue
        if {$name eq "CLK"} {
            append text "vsource_$net source_$net 0 [clock_pwl [llength $cycles] $clock_stop]\n"
        } elseif {$name eq "RESET_N"} {
            append text "vsource_$net source_$net 0 pwl(0 0 8n 0 8.1n {vdd})\n"
        } else {
            append text "vsource_$net source_$net 0 [pwl [dict get $levels $name]]\n"
        }
        append text "xdrive_$net source_$net 0 0 vdrive vdrive $net sky130_fd_sc_hd__buf_2\n"
    }
    return $text
}

proc macro_instance {{level fixed}} {
    set pins [concat clk ce we a0 a1 a2 a3 [lmap bit $::bits {string cat din $bit}] [lmap bit $::bits {string cat dout $bit}] \
        sleep reset_n ready]
    if {$level eq "macro"} {
        set text "\n* MACRO WITH ITS TRIM CONTROLLER\nxmacro [join [lrange $pins 0 22]]\n+ [join [lrange $pins 23 end]]"
        append text " cal cal_busy cal_fail code_shift code_load code_si code_so vpwr 0 bazot\n"
    } elseif {$level eq "fixed"} {
        set text "\n* MACRO WITH CODES AT MID TRIM\nxmacro [join [lrange $pins 0 22]]\n+ [join [lrange $pins 23 end]] vpwr 0 bazot_fixed\n"
    } else {
        # Codes at the ends of the trim range: 0000 in even columns, 1111 in odd ones, HALF low.
        set code {}
        for {set column 0} {$column < 16} {incr column} {
            lappend code {*}[lrepeat 4 [expr {$column % 2 ? "tie_high" : "tie_low"}]]
        }
        set text "\n* CORE WITH FIXED CODES\nxcore [join [lrange $pins 0 22]]\n+ [join [lrange $pins 23 end]] accept cal_busy cal_fire\n+ [all_bits cal_dout%d]\n"
        append text "+ [join [lrange $code 0 31]]\n+ [join [lrange $code 32 end]] tie_low vpwr 0 core\n"
        append text "xtie 0 0 vpwr vpwr tie_high tie_low sky130_fd_sc_hd__conb_1\n"
    }
    append text "\n* OUTPUT LOADS\n"
    append text "* Each DOUT drives a flip-flop D pin and 10 fF of route, and READY a buffer.\n"
    append text "xload_ready ready 0 0 vdrive vdrive ready_load sky130_fd_sc_hd__buf_2\n"
    for {set bit 0} {$bit < 16} {incr bit} {
        append text "xload$bit 0 dout$bit 0 0 vdrive vdrive load_q$bit sky130_fd_sc_hd__dfxtp_1\n"
        append text "cload$bit dout$bit 0 10f\n"
    }
    return $text
}

# Every read is checked half a period before the next edge; each bit is compared with what it must be.
proc read_checks {cycles} {
    set measures ""
    set sums ""
    set index 0
    set checks 0
    foreach cycle $cycles {
        if {[dict exists $cycle expect]} {
            set time [expr {[edge_time $index] + $::period * 0.8}]
            set terms {}
            for {set bit 0} {$bit < 16} {incr bit} {
                append measures "meas tran out${checks}_$bit find v(dout$bit) at=[ns $time]\n"
                lappend terms [expr {[bit_of [dict get $cycle expect] $bit] ? "(out${checks}_$bit lt half)" : "(out${checks}_$bit gt half)"}]
            }
            append sums "let wrong_bits = wrong_bits + [join $terms { + }]\n"
            incr checks
        }
        incr index
    }
    return [list $measures $sums $checks]
}

# The transient runs from the control block, since ngspice -b would run a dot analysis once more.
proc transient {step stop} { return "tran $step [ns $stop]\nmeas tran supply find v(vpwr) at=[ns [edge_time 0]]\nlet half = supply / 2\n" }

proc checked_run {cycles measures sums} {
    set text "\n* CHECKS\n.control\n[save_line {}][transient 0.2n [stop_time $cycles]]"
    append text $measures
    append text "let wrong_bits = 0\n$sums"
    append text "print wrong_bits\n.endc\n.end\n"
    return $text
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] .. benches]}]

proc write_deck {name text} {
    set stream [open [file join $::folder $name.sp] w]
    puts -nonewline $stream $text
    close $stream
}

proc stop_time {cycles} { edge_time [llength $cycles] }

proc all_bits {format} { join [lmap bit $::bits {format $format $bit}] " " }

# ngspice accumulates save commands, so the vectors go out six to a line.
proc save_line {extra} {
    set vectors [concat v(vpwr) [all_bits v(dout%d)] $extra]
    set text ""
    for {set index 0} {$index < [llength $vectors]} {incr index 6} {
        append text "save [join [lrange $vectors $index [expr {$index + 5}]]]\n"
    }
    return $text
}

# Bench-only kit devices that empty VDDP and every bitline while the headers are off, so wake starts from 0 V.
proc discharge {start stop} {
    set text "\n* VDDP AND BITLINES TO 0 V IN POWER-DOWN\n"
    append text "vsource_empty source_empty 0 [pwl [list [list $start 1] [list $stop 0]]]\n"
    append text "xdrive_empty source_empty 0 0 vdrive vdrive empty sky130_fd_sc_hd__buf_2\n"
    set nets [list xmacro.xcore.vddp xmacro.xcore.rbl]
    for {set column 0} {$column < 16} {incr column} {
        lappend nets xmacro.xcore.xarray.bl$column xmacro.xcore.xarray.blb$column
    }
    set index 0
    foreach net $nets {
        set width [expr {$index ? 1 : 10}]
        append text "xempty$index $net empty 0 0 sky130_fd_pr__nfet_01v8 w=$width l=0.15 ad=[expr {$width * 0.29}] as=[expr {$width * 0.29}] pd=[expr {2 * ($width + 0.29)}] ps=[expr {2 * ($width + 0.29)}]\n"
        incr index
    }
    return $text
}

# MARCH
proc march {} {
    set normal $::period
    set ::period $::march_period
    set cycles {}
    foreach pass {0 1} {
        for {set word 0} {$word < 16} {incr word} {
            set data [expr {[word_pattern $word] ^ ($pass ? 0xFFFF : 0)}]
            lappend cycles [dict create op write word $word data $data]
        }
        for {set word 0} {$word < 16} {incr word} {
            set data [expr {[word_pattern $word] ^ ($pass ? 0xFFFF : 0)}]
            lappend cycles [dict create op read word $word expect $data]
        }
    }
    lassign [read_checks $cycles] measures sums checks
    set text [deck_head "BAZOT march: two complementary patterns written and read in all sixteen words"]
    append text [drivers $cycles] [macro_instance]
    append text [checked_run $cycles $measures $sums]
    write_deck march $text
    set ::period $normal
}

# LINE LOADS
# A column, the replica column and a row of cells apart from the macro, every row off and the slice idle
# (precharge, isolation and write driver off). A source steps BL and RBL down by a read's swing, and WL and
# RWL up by the full supply, and the charge that it delivers gives the load that the extracted cells and wires
# put on each line. The RWL probe's replica holds its bitline at the supply.
set probe_start 4.0   ;# ns, before the macro's first edge
set probe_step 0.5    ;# V

proc line_loads {} {
    set start [ns $::probe_start]
    set end [ns [expr {$::probe_start + 1}]]
    set text "\n* LINE LOAD PROBES\n"
    append text "vprobe_supply probe_supply 0 {vdd}\n"
    foreach line {bl rbl} {
        append text "vprobe_$line probe_$line 0 pwl(0 {vdd} $start {vdd} $end {vdd-$::probe_step})\n"
    }
    foreach line {wl rwl} {
        append text "vprobe_$line probe_$line 0 pwl(0 0 $start 0 $end {vdd})\n"
    }
    append text "xprobe_column probe_bl probe_supply [lrepeat 16 0] probe_supply probe_supply 0 0 0\n"
    append text "+ 0 0 0 probe_supply 0 probe_q probe_qb probe_supply probe_supply 0 column\n"
    append text "xprobe_replica probe_rbl 0 probe_supply probe_supply 0 replica_column\n"
    append text "xprobe_replica_rwl probe_supply probe_rwl probe_supply probe_supply 0 replica_column\n"
    for {set column 0} {$column < 16} {incr column} {
        append text "xprobe_cell$column probe_supply probe_supply probe_wl probe_supply 0 bitcell\n"
    }
    return $text
}

# ACCESS
# Words 5 and 10 hold opposite data, so every output toggles on each of the last two reads.
proc access {} {
    set data 0xA5A5
    set cycles [list [dict create op write word 5 data $data] [dict create op write word 10 data [expr {$data ^ 0xFFFF}]] \
        [dict create op read word 5] [dict create op read word 10] [dict create op read word 5] [dict create op idle]]
    set text [deck_head "BAZOT access: clock to DOUT, slowest bit and edge, after a row of opposite data"]
    append text [drivers $cycles] [macro_instance] [line_loads]
    set measures ""
    set names {}
    foreach index {3 4} {
        set start [ns [expr {[edge_time $index] - 1}]]
        for {set bit 0} {$bit < 16} {incr bit} {
            append measures "meas tran delay${index}_$bit trig v(clk) val=\$&half td=$start rise=1 targ v(dout$bit) val=\$&half td=$start cross=1\n"
            lappend names delay${index}_$bit
        }
    }
    set splits {}
    set probes {}
    for {set column 0} {$column < 16} {incr column} {
        lappend splits "split$column"
        lappend probes "v(xmacro.xcore.xarray.xcolumn$column.xslice.sl) v(xmacro.xcore.xarray.xcolumn$column.xslice.slb)" \
            "v(xmacro.xcore.xarray.bl$column) v(xmacro.xcore.xarray.blb$column)"
    }
    append text "\n* CHECKS\n.control\n[save_line "v(clk) v(xmacro.xcore.sae) [join $probes] i(vprobe_bl) i(vprobe_rbl) i(vprobe_wl) i(vprobe_rwl)"]"
    append text [transient 0.1n [stop_time $cycles]]
    append text $measures
    append text "compose delays values [join $names]\n"
    append text "let access_ns = vecmax(delays) * 1e9\n"
    append text "print access_ns\n"
    append text "* Split that the latch holds at SAE in every column on the read of word 10\n"
    for {set column 0} {$column < 16} {incr column} {
        append text "let difference = v(xmacro.xcore.xarray.xcolumn$column.xslice.sl) - v(xmacro.xcore.xarray.xcolumn$column.xslice.slb)\n"
        append text "meas tran split$column find difference when v(xmacro.xcore.sae)=\$&half rise=1 td=[ns [edge_time 3]]\n"
    }
    append text "compose splits values [join $splits]\n"
    append text "let split_mv = vecmin(abs(splits)) * 1e3\n"
    append text "print split_mv\n"
    append text "* Lowest bitline over the three reads, as a share of the supply\n"
    set lows {}
    for {set column 0} {$column < 16} {incr column} {
        foreach side {bl blb} {
            append text "meas tran low_$side$column min v(xmacro.xcore.xarray.$side$column) from=[ns [edge_time 2]] to=[ns [edge_time 5]]\n"
            lappend lows low_$side$column
        }
    }
    append text "compose lows values [join $lows]\n"
    append text "let read_bitline_pct = vecmin(lows) / supply * 100\n"
    append text "print read_bitline_pct\n"
    append text "* Line loads from the charge of their probe steps, and the ratio of RBL to BL that the control was timed with\n"
    foreach line {bl rbl wl rwl} step [list $::probe_step $::probe_step supply supply] {
        append text "meas tran ${line}_charge integ i(vprobe_$line) from=[ns $::probe_start] to=[ns [expr {$::probe_start + 4}]]\n"
        append text "let ${line}_cap_ff = abs(${line}_charge) / $step * 1e15\n"
        append text "print ${line}_cap_ff\n"
    }
    append text "let rbl_ratio = rbl_cap_ff / bl_cap_ff\n"
    append text "print rbl_ratio\n"
    append text "* Column 0 through the reads, for the datasheet's read waveform\n"
    append text "wrdata read_waveform.txt v(clk) v(xmacro.xcore.sae) v(xmacro.xcore.xarray.bl0) v(xmacro.xcore.xarray.blb0) v(dout0)\n"
    append text ".endc\n.end\n"
    write_deck access $text
}

# WAKE
# SLEEP falls 3.5 ns after the clock's last edge in power-down, so READY rises in the low phase that follows
# at every corner. The first run finds READY. The second moves the next rising edge, and the edges after it,
# to edge_lead before READY at the pins. Nothing changes before the moved edge, so READY rises where the
# first run found it unless that edge comes first. The wake deck holds CE low on that edge, puts it at READY
# and requests the read on the next edge, a full period after READY. The control takes every edge after READY
# and some just before it, so an edge refused at wake comes before READY and this is the worst phase of the
# clock. The wake_edge deck requests a read on every edge from power-down on, puts the moved edge just after
# READY and checks its read before the next edge can move DOUT.
proc wake {name title lead {check_edge 0}} {
    set data 0x3C96
    set half [expr {$::period / 2}]
    set cycles [list [dict create op write word 6 data $data] [dict create op write word 9 data [expr {$data ^ 0xFFFF}]] \
        [dict create op read word 9] [dict create op idle word 6 sleep 1]]
    for {set index 0} {$index < 3} {incr index} {
        lappend cycles [dict create op [expr {$check_edge ? "read" : "idle"}] word 6 sleep 1]
    }
    for {set index 0} {$index < 6} {incr index} { lappend cycles [dict create op read word 6] }
    set empty_start [expr {[edge_time 4] + 1}]
    set empty_stop [expr {[edge_time 6] - 3}]
    set sleep_time [expr {[edge_time 6] + 3.5}]
    set text [deck_head $title]
    append text "* How long before READY the moved clock edge comes at the pins; negative puts it after READY.\n"
    append text ".param edge_lead=$lead\n"
    append text ".param edge_at=[edge_time 7]n\n"
    append text "vlead lead 0 {edge_lead}\n"
    append text [drivers $cycles {CLK SLEEP CE}]

    append text "\n* CLOCK\n"
    append text "* A 100 MHz clock up to power-down, then from edge_at on\n"
    set clock [string range [clock_pwl [llength $cycles] 7] 0 end-1]
    for {set later 0} {$later < 4} {incr later} {
        set offset [expr {$later * $::period}]
        append clock " {edge_at+[ns $offset]} 0 {edge_at+[ns [expr {$offset + $::edge}]]} {vdd}"
        append clock " {edge_at+[ns [expr {$offset + $half}]]} {vdd} {edge_at+[ns [expr {$offset + $half + $::edge}]]} 0"
    }
    append text "vsource_clk source_clk 0 $clock)\n"
    append text "xdrive_clk source_clk 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2\n"

    append text "\n* CYCLE ENABLE\n"
    if {$check_edge} {
        append text "vsource_ce source_ce 0 [pwl [dict get [waveforms $cycles] CE]]\n"
    } else {
        append text "* Low on the moved edge, and high half a period before the next one\n"
        set levels [dict get [waveforms [lrange $cycles 0 6]] CE]
        append text "vsource_ce source_ce 0 [string range [pwl $levels] 0 end-1] {edge_at+[ns $half]} 0 {edge_at+[ns [expr {$half + $::edge}]]} {vdd})\n"
    }
    append text "xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2\n"
    append text [macro_instance]

    append text "\n* SLEEP\n"
    append text "* High from the fourth cycle, low 3.5 ns after the last edge in power-down\n"
    append text "vsource_sleep source_sleep 0 [pwl [list [list [expr {[edge_time 3] - $half}] 1] [list $sleep_time 0]]]\n"
    append text "xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2\n"
    append text [discharge $empty_start $empty_stop]

    append text "\n* CHECKS\n.control\n[save_line "v(clk) v(sleep) v(ready) v(xmacro.xcore.vddp) v(lead)"]"
    append text "* The first run stops once READY has risen.\n"
    append text "[transient 0.2n [edge_time 8]]"
    set wake_edges "meas tran sleep_fall when v(sleep)=\$&half fall=1 td=[ns [edge_time 5]]\n"
    append wake_edges "meas tran ready_rise when v(ready)=\$&half rise=1 td=[ns [edge_time 5]]\n"
    append text $wake_edges
    append text "meas tran clock_pin when v(clk)=\$&half rise=1 td=[ns [expr {[edge_time 6] - 1}]]\n"
    append text "let moved = ready_rise - v(lead)\[0\] - (clock_pin - [edge_time 6]e-9)\n"
    append text "alterparam edge_at = \$&moved\n"
    append text "* Three periods after the moved edge cover the read on the edge after it.\n"
    append text "reset\n[transient 0.2n [edge_time 10]]"
    append text $wake_edges
    append text "meas tran edge_pin when v(clk)=\$&half rise=1 td=[ns [expr {[edge_time 6] + 1}]]\n"
    append text "meas tran vddp_wake find v(xmacro.xcore.vddp) at=\$&sleep_fall\n"
    set names {}
    for {set bit 0} {$bit < 16} {incr bit} {
        append text "meas tran turn$bit when v(dout$bit)=\$&half cross=1 td=\$&sleep_fall\n"
        lappend names turn$bit
    }
    append text "compose turns values [join $names]\n"
    append text "let first_read_ns = (vecmax(turns) - sleep_fall) * 1e9\n"
    append text "let ready_ns = (ready_rise - sleep_fall) * 1e9\n"
    append text "let edge_before_ready_ns = (ready_rise - edge_pin) * 1e9\n"
    append text "let vddp_at_wake_mv = vddp_wake * 1e3\n"
    append text "print first_read_ns ready_ns edge_before_ready_ns vddp_at_wake_mv\n"
    if {$check_edge} {
        append text "let check_time = edge_pin + [expr {$::period * 0.8}]e-9\n"
        set terms {}
        for {set bit 0} {$bit < 16} {incr bit} {
            append text "meas tran edge_out$bit find v(dout$bit) at=\$&check_time\n"
            lappend terms [expr {[bit_of $data $bit] ? "(edge_out$bit lt half)" : "(edge_out$bit gt half)"}]
        }
        append text "let wrong_bits = [join $terms { + }]\n"
        append text "let edge_after_ready_ns = -edge_before_ready_ns\n"
        append text "print wrong_bits edge_after_ready_ns\n"
    }
    append text ".endc\n.end\n"
    write_deck $name $text
}

# LEAKAGE
# VDDP is emptied once the headers are off, so the headers see their whole supply across them. That bounds the
# header leakage from above, since VDDP only climbs from there.
proc leakage {} {
    set cycles {}
    for {set word 0} {$word < 16} {incr word} { lappend cycles [dict create op write word $word data [word_pattern $word]] }
    foreach index {0 1 2 3 4 5 6 7} { lappend cycles [dict create op idle sleep 1] }
    set asleep [expr {[edge_time 16] + 1}]
    set empty_stop [expr {[edge_time 19]}]
    set text [deck_head "BAZOT leakage: whole macro in power-down, clock stopped" 1]
    append text [drivers $cycles {} 17 $::trim_inputs] [macro_instance macro]
    append text [discharge $asleep $empty_stop]
    append text "\n* CHECKS\n.control\nsave v(vpwr) i(vdd)\n[transient 0.2n [edge_time 24]]"
    append text "meas tran current avg i(vdd) from=[ns [edge_time 21]] to=[ns [edge_time 24]]\n"
    append text "let pd_leakage_ua = -current * 1e6\n"
    append text "print pd_leakage_ua\n.endc\n.end\n"
    write_deck leakage $text
}

# POWER
# Words 1 and 14 hold opposite data and are read in turn, so all sixteen outputs toggle every cycle.
proc power {} {
    set data 0x6C39
    set cycles [list [dict create op write word 1 data $data] [dict create op write word 14 data [expr {$data ^ 0xFFFF}]]]
    foreach index {0 1 2 3 4 5 6 7 8 9} { lappend cycles [dict create op read word [expr {$index % 2 ? 14 : 1}]] }
    set text [deck_head "BAZOT read power: reads at 100 MHz with all sixteen outputs toggling" 1]
    append text [drivers $cycles {} -1 $::trim_inputs] [macro_instance macro]
    append text "\n* CHECKS\n.control\n[save_line "i(vdd)"][transient 0.2n [stop_time $cycles]]"
    append text "* Eight reads after two settling reads\n"
    append text "meas tran current avg i(vdd) from=[ns [edge_time 4]] to=[ns [edge_time 12]]\n"
    append text "let read_power_mw = -current * supply * 1e3\n"
    append text "print read_power_mw\n.endc\n.end\n"
    write_deck power $text
}

# SLEEP DURING CYCLES
# SLEEP rises 0.7 ns after the edge (just after the wordline rises) or before the edge of a write and of a read.
# Each cycle must finish before power-down, DOUT must hold through it, and every word must read back afterwards.
proc sleepcut {} {
    set cycles {}
    set contents {}
    for {set word 0} {$word < 16} {incr word} {
        lappend cycles [dict create op write word $word data [word_pattern $word]]
        lappend contents [word_pattern $word]
    }
    foreach {op word offset} {write 3 0.7 write 7 -5.0 read 5 0.7 read 9 -5.0} {
        if {$op eq "write"} {
            set data [expr {[word_pattern $word] ^ 0xFFFF}]
            lset contents $word $data
            lappend cycles [dict create op write word $word data $data sleep 1 sleep_offset $offset]
            set held {}
        } else {
            lappend cycles [dict create op read word $word sleep 1 sleep_offset $offset]
            set held [list expect [lindex $contents $word]]
        }
        lappend cycles [dict create op idle sleep 1] [dict create op idle sleep 1] [dict create op idle sleep 1 {*}$held]
        lappend cycles [dict create op idle] [dict create op idle]
    }
    for {set word 0} {$word < 16} {incr word} {
        lappend cycles [dict create op read word $word expect [lindex $contents $word]]
    }
    lassign [read_checks $cycles] measures sums checks
    set text [deck_head "BAZOT power-down raised during a write and a read, then every word read back"]
    append text [drivers $cycles] [macro_instance]
    append text [checked_run $cycles $measures $sums]
    write_deck sleepcut $text
}

# FIRING
# Trim firings with the array wordlines held off: codes 0000 decide 1 and codes 1111 decide 0 at zero split,
# so a firing sets DOUT to 5555 whatever the word read before it.
proc firing {} {
    set cycles [list [dict create op write word 4 data 0xAAAA] [dict create op read word 4 expect 0xAAAA] \
        [dict create op fire expect 0x5555] [dict create op idle busy 1 expect 0x5555] \
        [dict create op read word 4 expect 0xAAAA] [dict create op fire ignored write word 4 data 0x0000 expect 0x5555] \
        [dict create op read word 4 expect 0xAAAA] [dict create op idle]]
    lassign [read_checks $cycles] measures sums checks
    set text [deck_head "BAZOT trim firings: amplifiers fired with the wordlines off, on transistors"]
    append text [drivers $cycles {} -1 {CAL_BUSY CAL_FIRE}] [macro_instance core]
    append text [checked_run $cycles $measures $sums]
    write_deck firing $text
}

# SEARCH ON TRANSISTORS
# The trim controller's gate netlist searches column 0 in the whole macro. Every edge, the column's code, HALF,
# CAL_FIRE, the control's report and DOUT0 are sampled 1 ns ahead of it, which is after the cycle's firing.
proc search {} {
    set cycles [list [dict create op idle] [dict create op cal]]
    for {set index 0} {$index < 20} {incr index} { lappend cycles [dict create op idle] }
    set probes [list code0 v(xmacro.code0) code1 v(xmacro.code1) code2 v(xmacro.code2) code3 v(xmacro.code3) \
        half v(xmacro.half) fire v(xmacro.cal_fire) accept v(xmacro.accept) dout v(dout0)]
    set text [deck_head "BAZOT trim search on transistors: column 0 through its four bits and end check" 1]
    append text [drivers $cycles {} -1 $::trim_inputs] [macro_instance macro]
    append text "\n* CHECKS\n.control\n[save_line [lmap {name vector} $probes {set vector}]]"
    append text [transient 0.1n [stop_time $cycles]]
    for {set index 1} {$index <= [llength $cycles]} {incr index} {
        set time [ns [expr {[edge_time $index] - 1.0}]]
        foreach {name vector} $probes { append text "meas tran ${name}_$index find $vector at=$time\n" }
        append text "let code_$index = (code0_$index gt half) + 2 * (code1_$index gt half) + 4 * (code2_$index gt half) + 8 * (code3_$index gt half)\n"
        foreach name {half fire accept dout} { append text "let ${name}_level_$index = ${name}_$index gt half\n" }
        append text "print code_$index half_level_$index fire_level_$index accept_level_$index dout_level_$index\n"
    }
    append text ".endc\n.end\n"
    write_deck search $text
}

march
access
wake wake "BAZOT wake: first correct read after power-down, VDDP and bitlines from 0 V" 0n
wake wake_edge "BAZOT wake edge: the read requested on a clock edge just after READY rises" -0.25n 1
leakage
power
sleepcut
firing
search
