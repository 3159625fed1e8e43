set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset.tcl]
source [file join $root scripts model.tcl]

set splits_mv {50 150 450}        ;# bitline splits of the decision fit
set span_mv 100.0                 ;# threshold bisection range is plus and minus this
set resolution_mv 0.5
set codes {0 8 15}
set period 10.0                   ;# ns, as in the access deck
set reads {3 4}                   ;# edges of the timed reads: word 10 after word 5, then word 5
set data_bit0 {3 0 4 1}           ;# column 0 reads 0 on edge 3 and 1 on edge 4
set kit_cells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__conb_1}
set levels {column array core macro}
set run_count 0

# RUNS
proc simulate {config name text} {
    global run_count
    incr run_count
    set stem [file join [dict get $config dir] [format %02d_%s $run_count $name]]
    set channel [open $stem.sp w]
    puts $channel $text
    close $channel
    # Run in the run folder, so that files a deck writes (the access deck's waveform) stay there.
    set here [pwd]
    cd [dict get $config dir]
    set failed [catch {exec stdbuf -oL ngspice -b $stem.sp >& $stem.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $stem.sp: $message"
    }
    return $stem.log
}

proc deck_head {config title} {
    join [list $title \
        ".include \"[dict get $config header]\"" \
        ".include \"[dict get $config netlist]\"" \
        ".include \"[dict get $config kit]\"" ""] \n
}

# Copy the kit cells that the decks need and the netlist lacks into the run folder.
proc kit_copy {config} {
    global kit_cells
    set channel [open [dict get $config netlist] r]
    set netlist [read $channel]
    close $channel
    foreach cell {colslice bitcell control replica rowdec doutlatch header sequencer} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
            error "SIGNOFF_NETLIST has no $cell"
        }
    }

    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set kit [read $channel]
    close $channel
    set text "* kit cells for the model decks\n"
    foreach cell $kit_cells {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} continue
        if {![regexp -lineanchor "^\\.subckt $cell .*?^\\.ends\\M\[^\n\]*" $kit body]} {
            error "$library: no subcircuit $cell"
        }
        append text $body \n\n
    }
    set path [file join [dict get $config dir] model_kit_cells.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    dict set config kit $path
    return $config
}

proc ns {value} { format %.4gn $value }

# SENSE TIMING
# The control, replica, decoder and column 0 run the access deck's writes and reads. The other fifteen
# columns load PRE_B, ISO_B, SAE, WEN and the two wordlines that rise with their slices and the cells
# of rows 5 and 10; their idle cells are left out, since they load only their own bitlines.
proc access_drivers {} {
    global root
    set channel [open [file join $root benches access.sp] r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(vsource|xdrive)_(clk|ce|we|a\d+|din\d+) } $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 2 * 23} {
        error "access deck: found [llength $lines] driver lines for the 23 control inputs"
    }
    join $lines \n
}

proc sense_deck {config full} {
    global period reads data_bit0
    set half [expr {[dict get $config vdd] / 2.0}]
    set text [deck_head $config "* BAZOT model: clock to sense enable, latch split and output latch in column 0"]
    foreach level {column} {
        append text ".include \"[file join $::root spice $level.spice]\"\n"
    }
    append text {
.subckt load_column BL BLB WL5 WL10 PRE_B ISO_B SAE WEN D Q QB VPWR VDDP VSS
xcell5 BL BLB WL5 VPWR VSS bitcell
xcell10 BL BLB WL10 VPWR VSS bitcell
xslice BL BLB PRE_B ISO_B SAE WEN D VSS VSS VSS VDDP VSS Q QB VDDP VSS colslice
.ends load_column

* SUPPLIES
vdd vpwr 0 pwl(0 0 2n {vdd})
vdrive vdrive 0 pwl(0 0 2n {vdd})
xheader 0 vddp vpwr header
cwire_vddp vddp 0 300f
vrst rst_b 0 pwl(0 0 8n 0 8.1n {vdd})
vready ready 0 pwl(0 0 10n 0 10.1n {vdd})

* INPUT DRIVERS
}
    append text [access_drivers] \n

    append text "\n* CONTROL, REPLICA AND DECODER\n"
    set dins {}
    set dqs {}
    set wordlines {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend dins din$bit
        lappend dqs dq$bit
        lappend wordlines wl$bit
    }
    append text "xcontrol clk ce we a0 a1 a2 a3 [join $dins] 0 0 ready rst_b rbl al0 al1 al2 al3\n"
    append text "+ [join $dqs] pre_b iso_b sae wen wlen rwl busy accepted armed vddp 0 control\n"
    append text "xreplica rbl rwl pre_b vddp 0 replica_column\n"
    append text "xrowdec al0 al1 al2 al3 wlen 0 [join $wordlines] vddp 0 rowdec\n"

    append text "\n* COLUMN 0 AND ITS OUTPUT LATCH\n"
    append text "xcolumn bl0 blb0 [join $wordlines] pre_b iso_b sae wen dq0 0 0 0 vddp 0 q0 qb0 vpwr vddp 0 column\n"
    append text "xdout q0 qb0 0 0 dout0 cal_dout0 vpwr 0 doutlatch\n"
    append text "xload 0 dout0 0 0 vdrive vdrive load_q sky130_fd_sc_hd__dfxtp_1\ncload dout0 0 10f\n"

    append text "\n* OTHER COLUMNS\n"
    for {set column 1} {$column < 16} {incr column} {
        append text "xload_column$column bl$column blb$column wl5 wl10 pre_b iso_b sae wen dq$column"
        append text " q$column qb$column vpwr vddp 0 load_column\n"
    }

    append text "\n* MEASURES\n"
    set sl v(xcolumn.xslice.sl)
    set slb v(xcolumn.xslice.slb)
    foreach {index bit} $data_bit0 {
        set td [ns [expr {20.0 + $index * $period - 1.0}]]
        set output [expr {$bit ? "q0" : "qb0"}]
        set dout_edge [expr {$bit ? "rise" : "fall"}]
        append text ".meas tran t_sae_$index trig v(clk) val=$half td=$td rise=1 targ v(sae) val=$half td=$td rise=1\n"
        append text ".meas tran sl_$index find $sl when v(sae)=$half td=$td rise=1\n"
        append text ".meas tran slb_$index find $slb when v(sae)=$half td=$td rise=1\n"
        if {!$full} continue
        append text ".meas tran t_decide_$index trig v(sae) val=$half td=$td rise=1 targ v($output) val=$half td=$td rise=1\n"
        append text ".meas tran t_out_$index trig v($output) val=$half td=$td rise=1 targ v(dout0) val=$half td=$td $dout_edge=1\n"
        append text ".meas tran t_column_$index trig v(clk) val=$half td=$td rise=1 targ v(dout0) val=$half td=$td $dout_edge=1\n"
    }
    set stop [expr {20.0 + ([lindex $reads end] + 1) * $period}]
    append text "\n.option noinit bypass=1\n.save v(clk) v(sae) v(q0) v(qb0) v(dout0) $sl $slb\n"
    append text ".tran 0.1n [ns $stop]\n.control\nset num_threads=1\n.endc\n.end\n"
    return $text
}

# The split is signed toward the stored bit, so a latch that would decide wrong gives a negative one.
proc sense {config full} {
    global data_bit0
    set log [simulate $config sense [sense_deck $config $full]]
    set names {}
    foreach {index bit} $data_bit0 {
        lappend names t_sae_$index sl_$index slb_$index
        if {$full} {
            lappend names t_decide_$index t_out_$index t_column_$index
        }
    }
    set figures [model::read_figures $log $names]

    set result [dict create]
    foreach {index bit} $data_bit0 {
        set split [expr {1e3 * ([dict get $figures sl_$index] - [dict get $figures slb_$index])}]
        dict lappend result splits [expr {$bit ? $split : -$split}]
        foreach name {t_sae t_decide t_out t_column} {
            if {[dict exists $figures ${name}_$index]} {
                dict lappend result $name [expr {1e9 * [dict get $figures ${name}_$index]}]
            }
        }
    }
    set timing [dict create t_sae_ns [model::largest [dict get $result t_sae]] \
        dv_sae_mv [model::smallest [dict get $result splits]]]
    if {$full} {
        dict set timing t_out_ns [model::largest [dict get $result t_out]]
        dict set timing decision_column_ns [model::largest [dict get $result t_decide]]
        dict set timing access_column_ns [model::largest [dict get $result t_column]]
    }
    return $timing
}

# DECISION TIME OF THE SLICE
# The slice alone, driven as in the offset decks, with one bitline held at the precharge level and the
# other lowered by the split, in both directions. The split that counts is the one on the latch nodes
# when SAE crosses half supply.
proc decision_deck {config splits} {
    set vdd [dict get $config vdd]
    set half [expr {$vdd / 2.0}]
    set text [deck_head $config "* BAZOT model: slice decision time at three bitline splits"]
    append text "vsupply vdd 0 {vdd}\n"
    set index 0
    set saved {}
    foreach split $splits {
        foreach sign {1 -1} {
            set bl_drop [expr {$sign > 0 ? 0.0 : $split * 1e-3}]
            set blb_drop [expr {$sign > 0 ? $split * 1e-3 : 0.0}]
            set output [expr {$sign > 0 ? "q_$index" : "qb_$index"}]
            append text "\n* AMPLIFIER $index, split [expr {$sign * $split}] mV\n"
            append text "vpre_$index pre_in_$index 0 pwl(0 0 1n 0 1.1n {vdd})\n"
            append text "viso_$index iso_in_$index 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 2.5n 0 2.6n {vdd})\n"
            append text "vsae_$index sae_in_$index 0 pwl(0 0 2.55n 0 2.65n {vdd})\n"
            append text "xpre_$index pre_in_$index 0 0 vdd vdd pre_b_$index sky130_fd_sc_hd__buf_2\n"
            append text "xiso_$index iso_in_$index 0 0 vdd vdd iso_b_$index sky130_fd_sc_hd__buf_2\n"
            append text "xsae_$index sae_in_$index 0 0 vdd vdd sae_$index sky130_fd_sc_hd__buf_2\n"
            append text "vbl_$index bl_src_$index 0 pwl(0 {vdd} 1.2n {vdd} 1.3n {vdd-$bl_drop})\n"
            append text "vblb_$index blb_src_$index 0 pwl(0 {vdd} 1.2n {vdd} 1.3n {vdd-$blb_drop})\n"
            append text "xrbl_$index bl_src_$index bl_$index sky130_fd_pr__res_generic_po w=1 l=20\n"
            append text "xrblb_$index blb_src_$index blb_$index sky130_fd_pr__res_generic_po w=1 l=20\n"
            append text "cbl_$index bl_$index 0 14f\ncblb_$index blb_$index 0 14f\n"
            append text "xslice_$index bl_$index blb_$index pre_b_$index iso_b_$index sae_$index 0 0 0 0 0 vdd 0 q_$index qb_$index vdd 0 colslice\n"
            append text "xdout_$index q_$index qb_$index 0 0 dout_$index cal_dout_$index vdd 0 doutlatch\n"
            append text ".meas tran sl_$index find v(xslice_$index.sl) when v(sae_$index)=$half rise=1\n"
            append text ".meas tran slb_$index find v(xslice_$index.slb) when v(sae_$index)=$half rise=1\n"
            append text ".meas tran t_decide_$index trig v(sae_$index) val=$half rise=1 targ v($output) val=$half rise=1\n"
            lappend saved v(sae_$index) v(q_$index) v(qb_$index) v(xslice_$index.sl) v(xslice_$index.slb)
            incr index
        }
    }
    append text "\n.option noinit reltol=1e-4\n.save [join $saved]\n.tran 0.005n 6n\n"
    append text ".control\nset num_threads=1\n.endc\n.end\n"
    return $text
}

proc decision_fit {config} {
    global splits_mv
    set log [simulate $config fit [decision_deck $config $splits_mv]]
    set names {}
    for {set index 0} {$index < 2 * [llength $splits_mv]} {incr index} {
        lappend names sl_$index slb_$index t_decide_$index
    }
    set figures [model::read_figures $log $names]

    # The slower direction at each split, since the access time is that of the slowest bit.
    set points {}
    set index 0
    foreach split $splits_mv {
        set latch {}
        set times {}
        foreach sign {1 -1} {
            set difference [expr {1e3 * ([dict get $figures sl_$index] - [dict get $figures slb_$index])}]
            if {$difference * $sign <= 0} {
                error "decision: amplifier $index holds [format %.1f $difference] mV at SAE for a split of [expr {$sign * $split}] mV"
            }
            lappend latch [expr {abs($difference)}]
            lappend times [expr {1e9 * [dict get $figures t_decide_$index]}]
            incr index
        }
        set slow [expr {[lindex $times 0] >= [lindex $times 1] ? 0 : 1}]
        lappend points [list [lindex $latch $slow] [lindex $times $slow]]
    }
    set swing [expr {1e3 * [dict get $config vdd]}]
    set fit [model::fit_decision $points $swing]
    dict set fit swing_mv $swing
    dict set fit points $points
    return $fit
}

# THRESHOLD AND STEP
# One bitline stays at the precharge level and the other is lowered, as in a read, so the zero split
# is the firing of the search.
proc decide_split {config code split} {
    offset::slice::decide $config [dict create code $code half 0 split_mv $split drop_mv [expr {abs($split) / 2.0}]]
}

proc thresholds {config} {
    global codes span_mv resolution_mv
    set result [dict create]
    foreach code $codes {
        dict set result threshold $code [offset::bisect [list decide_split $config $code] \
            [expr {-$span_mv}] $span_mv $resolution_mv]
        dict set result decision $code [decide_split $config $code 0]
    }
    set low [dict get $result threshold 0]
    set high [dict get $result threshold 15]
    dict set result step_mv [expr {($high - $low) / 15.0}]
    return $result
}

# MODEL IN ICARUS
proc run_model {config parameters threshold} {
    global root
    set dir [dict get $config dir]
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P model_tb.$name=[format %.6g $value]
    }
    lappend overrides -P model_tb.THRESHOLD_MV=[format %.6g $threshold]
    set image [file join $dir model_tb.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -s model_tb {*}$overrides -o $image \
            [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
            [file join $root rtl bazot_trim.sv] [file join $root rtl bazot_model.sv] \
            [file join $root benches model_tb.sv] >& [file join $dir iverilog.log]} message]} {
        error "iverilog failed, see [file join $dir iverilog.log]: $message"
    }
    set log [file join $dir model_tb.log]
    if {[catch {exec vvp -n $image >& $log} message]} {
        error "vvp failed, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "model_tb: *" $line]} {
            error "model testbench: [string range $line 10 end]"
        }
    }
    set figures [model::read_figures $log {access_ns decision_code0 decision_code8 decision_code15 failures}]
    if {[dict get $figures failures] != 0} {
        error "model testbench: [dict get $figures failures] failures"
    }
    return $figures
}

# WHOLE MACRO
# The access deck itself, with the header and netlist of this corner in place of its own includes.
proc transistor_access {config} {
    global root levels
    set channel [open [file join $root benches access.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text [deck_head $config "* BAZOT model: the access deck at this corner"]
    foreach level $levels {
        append text ".include \"[file join $root spice $level.spice]\"\n"
    }
    set included 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+spice/(\w+)\.spice} $line -> level]} {
            incr included
            continue
        }
        append text $line \n
    }
    if {$included != [llength $levels]} {
        error "access deck: found $included of the [llength $levels] level includes"
    }
    set text [string map [list "tran 0.1n" "set num_threads=1\ntran 0.1n"] $text]
    set log [simulate $config access $text]
    dict get [model::read_figures $log {access_ns split_mv}] access_ns
}

# MAIN
proc main {mode} {
    global codes
    if {$mode ni {full sense}} {
        error "mode must be full or sense, got \"$mode\""
    }
    set config [kit_copy [offset::slice::setup]]

    set timing [sense $config [expr {$mode eq "full"}]]
    dict for {name value} $timing {
        puts [format "%s = %.4f" $name $value]
    }
    if {$mode eq "sense"} return
    if {[dict get $timing dv_sae_mv] <= 0} {
        error "the latch split at SAE points away from the stored bit"
    }

    set fit [decision_fit $config]
    foreach point [dict get $fit points] index {0 1 2} {
        puts [format "decision_split%d_mv = %.2f" $index [lindex $point 0]]
        puts [format "decision_split%d_ns = %.4f" $index [lindex $point 1]]
    }
    puts [format "v_swing_mv = %.1f" [dict get $fit swing_mv]]
    puts [format "t0_ns = %.4f" [dict get $fit t0_ns]]
    puts [format "tau_ns = %.4f" [dict get $fit tau_ns]]
    puts [format "fit_residual_ns = %.4f" [dict get $fit residual_ns]]

    set trim [thresholds $config]
    foreach code $codes {
        puts [format "threshold_code%d_mv = %.2f" $code [dict get $trim threshold $code]]
    }
    puts [format "step_mv = %.3f" [dict get $trim step_mv]]

    set parameters [dict create T_SAE_NS [dict get $timing t_sae_ns] DV_SAE_MV [dict get $timing dv_sae_mv] \
        T0_NS [dict get $fit t0_ns] TAU_NS [dict get $fit tau_ns] V_SWING_MV [dict get $fit swing_mv] \
        T_OUT_NS [dict get $timing t_out_ns] STEP_MV [dict get $trim step_mv] T_WAKE_NS 0 READY_SETUP_NS 0]
    set figures [run_model $config $parameters [dict get $trim threshold 8]]

    set model_decisions [dict create]
    foreach code $codes {
        dict set model_decisions $code [expr {int([dict get $figures decision_code$code])}]
        puts "decision_model_code$code = [dict get $model_decisions $code]"
        puts "decision_slice_code$code = [dict get $trim decision $code]"
    }
    set mismatches [model::compare_decisions $model_decisions [dict get $trim decision]]
    puts "decision_mismatches = [llength $mismatches]"

    set transistors [transistor_access $config]
    set access [dict get $figures access_ns]
    puts [format "access_ns = %.4f" $access]
    puts [format "access_transistor_ns = %.4f" $transistors]
    puts [format "access_error_pct = %.2f" [model::error_pct $access $transistors]]

    if {[llength $mismatches] > 0} {
        error "model and slice decide differently at codes [join $mismatches {, }]"
    }
}

if {[catch {main [expr {$argc > 0 ? [lindex $argv 0] : "full"}]} message]} {
    puts stderr "model: $message"
    exit 1
}
