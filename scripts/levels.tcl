#!/usr/bin/env tclsh

proc range {prefix count {suffix ""}} {
    set names {}
    for {set index 0} {$index < $count} {incr index} { lappend names $prefix$index$suffix }
    return $names
}

proc wrap {words {indent "+ "}} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 100} {
            lappend lines $line
            set line $indent
        }
        append line "$word "
    }
    lappend lines [string trimright $line]
    return [join $lines \n]
}

# The always-on supply is VPWR at these levels. ngspice 45 replaces a node named like a parameter (vdd) on an
# instance line of 100 nodes or more, which cut the array and the core off their supply.
proc header {} {
    return "* Typed out by scripts/levels.tcl; edit that script, then run it again.\n"
}

# ARRAY
proc array_level {} {
    set ports [concat [range WL 16] PRE_B ISO_B SAE WEN [range DQ 16] [range CODE 64] HALF \
        [range Q 16] [range QB 16] VPWR VDDP VSS]
    set text [header]
    append text [wrap [concat .subckt array $ports]] \n
    for {set column 0} {$column < 16} {incr column} {
        set code {}
        for {set bit 0} {$bit < 4} {incr bit} { lappend code CODE[expr {4 * $column + $bit}] }
        append text [wrap [concat xcolumn$column BL$column BLB$column [range WL 16] PRE_B ISO_B SAE WEN DQ$column \
            $code HALF Q$column QB$column VPWR VDDP VSS column]] \n
    }
    append text "\n* WIRE LOAD\n"
    append text "* The extracted slices carry these lines across the sixteen columns. The route from the control block to\n"
    append text "* the tile's edge, about 25 um of metal 3 each, is estimated at 0.2 fF/um and follows the PDK's\n"
    append text "* capacitance corner through its metal capacitor factor cvpp_cor.\n"
    foreach line {PRE_B ISO_B SAE WEN HALF} {
        append text "cwire_[string tolower $line] $line VSS {5e-15*cvpp_cor}\n"
    }
    append text ".ends array\n"
    return $text
}

# CORE
proc core_level {} {
    set ports [concat CLK CE WE [range A 4] [range DIN 16] [range DOUT 16] SLEEP RESET_N READY ACCEPT \
        CAL_BUSY CAL_FIRE [range CAL_DOUT 16] [range CODE 64] HALF VPWR VSS]
    set text [header]
    append text [wrap [concat .subckt core $ports]] \n
    append text "\n* POWER\n"
    append text "xheader hdr_b VDDP VPWR header\n"
    append text [wrap [list xsequencer CLK SLEEP RESET_N busy armed hdr_b clamp rst_b grant READY iso VDDP VPWR VSS \
        sequencer]] \n
    append text "\n* TIMING AND DECODE\n"
    append text [wrap [concat xcontrol CLK CE WE [range A 4] [range DIN 16] CAL_BUSY CAL_FIRE grant rst_b rbl \
        [range al 4] [range dq 16] pre_b iso_b sae wen wlen rwl busy accepted armed VDDP VSS control]] \n
    append text "xaccept_iso accepted iso VSS VSS VPWR VPWR ACCEPT sky130_fd_sc_hd__lpflow_inputiso0p_1\n"
    append text "xreplica rbl rwl pre_b VDDP VSS replica_column\n"
    append text [wrap [concat xrowdec [range al 4] wlen clamp [range wl 16] VDDP VSS rowdec]] \n
    append text "\n* ARRAY\n"
    append text [wrap [concat xarray [range wl 16] pre_b iso_b sae wen [range dq 16] [range CODE 64] HALF \
        [range q 16] [range qb 16] VPWR VDDP VSS array]] \n
    append text "\n* OUTPUT LATCHES\n"
    for {set bit 0} {$bit < 16} {incr bit} {
        append text "xdout$bit q$bit qb$bit iso CAL_BUSY DOUT$bit CAL_DOUT$bit VPWR VSS doutlatch\n"
    }
    append text "\n* WIRE LOAD\n"
    append text "* VDDP route and the n-wells of the periphery, estimated.\n"
    append text "cwire_vddp VDDP VSS 300f\n"
    append text "* Clamp line along the decoder, isolation and CAL_BUSY lines along the output latches.\n"
    append text "cwire_clamp clamp VSS {10e-15*cvpp_cor}\n"
    append text "cwire_iso iso VSS {10e-15*cvpp_cor}\n"
    append text "cwire_cal_busy CAL_BUSY VSS {10e-15*cvpp_cor}\n"
    append text "* Reset release, grant and armed lines between the sequencer and the control.\n"
    append text "cwire_rst_b rst_b VSS {5e-15*cvpp_cor}\n"
    append text "cwire_grant grant VSS {5e-15*cvpp_cor}\n"
    append text "cwire_armed armed VSS {5e-15*cvpp_cor}\n"
    append text ".ends core\n"
    return $text
}

# MACRO
proc macro_ports {} {
    concat CLK CE WE [range A 4] [range DIN 16] [range DOUT 16] SLEEP RESET_N READY
}

# The trim controller is the gate netlist of the OpenROAD flow, written out by Yosys.
proc macro_level {} {
    set text [header]
    append text [wrap [concat .subckt bazot [macro_ports] CAL CAL_BUSY CAL_FAIL CODE_SHIFT CODE_LOAD CODE_SI CODE_SO \
        VPWR VSS]] \n
    append text [wrap [concat xtrim CLK RESET_N CAL CODE_SHIFT CODE_LOAD CODE_SI READY accept [range cal_dout 16] \
        CAL_BUSY cal_fire CAL_FAIL half CODE_SO [range code 64] VPWR VSS bazot_trim]] \n
    append text [wrap [concat xcore [macro_ports] accept CAL_BUSY cal_fire [range cal_dout 16] [range code 64] half \
        VPWR VSS core]] \n
    append text "\n* WIRE LOAD\n"
    append text "* The controller sits beside the slices' far edge, about 30 um of metal 2 from the code buffers.\n"
    foreach line [concat [range code 64] half cal_fire CAL_BUSY accept] {
        append text "cwire_[string tolower $line] $line VSS {6e-15*cvpp_cor}\n"
    }
    append text "* Gated DOUT branch from the output latches to the controller, about 640 um and 110 fF in all, estimated.\n"
    foreach line [range cal_dout 16] {
        append text "cwire_$line $line VSS {6.9e-15*cvpp_cor}\n"
    }
    append text ".ends bazot\n\n"

    # Decks whose code lines never move hold every code at mid trim (1000) with HALF low, in place of the
    # controller, so that they simulate half the devices.
    set code {}
    for {set column 0} {$column < 16} {incr column} { lappend code tie_low tie_low tie_low tie_high }
    append text [wrap [concat .subckt bazot_fixed [macro_ports] VPWR VSS]] \n
    append text [wrap [concat xcore [macro_ports] accept tie_low tie_low [range cal_dout 16] $code tie_low VPWR VSS \
        core]] \n
    append text "xtie VSS VSS VPWR VPWR tie_high tie_low sky130_fd_sc_hd__conb_1\n"
    append text ".ends bazot_fixed\n"
    return $text
}

# DRAWN ARRAY
# The sixteen rows of cells as placed in the layout, and the array on the slice tile, for LVS of the drawing.
proc bitarray_level {} {
    set text [header]
    append text [wrap [concat .subckt bitarray [range WL 16] [range BL 16] [range BLB 16] VPWR VSS]] \n
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            append text "xcell_${row}_$column BL$column BLB$column WL$row VPWR VSS bitcell\n"
        }
    }
    append text ".ends bitarray\n"
    return $text
}

proc tile_ports {} {
    set ports {}
    for {set column 0} {$column < 16} {incr column} {
        foreach name {D C0 C1 C2 C3 Q QB} { lappend ports ${name}_$column }
    }
    concat $ports PRE_B ISO_B SAE WEN HALF
}

proc columns_level {} {
    set text [header]
    append text [wrap [concat .subckt columns [range WL 16] [tile_ports] VPWR VDDP VSS]] \n
    append text [wrap [concat xarray [range WL 16] [range bl 16] [range blb 16] VPWR VSS bitarray]] \n
    set nets {}
    for {set column 0} {$column < 16} {incr column} {
        lappend nets bl$column blb$column
        foreach name {D C0 C1 C2 C3 Q QB} { lappend nets ${name}_$column }
    }
    append text [wrap [concat xtile $nets PRE_B ISO_B SAE WEN HALF VDDP VSS colslice_tile]] \n
    append text ".ends columns\n"
    return $text
}

# DRAWN BANK
# The decoder, the replica column and the output latches with the array on the slice tile, for LVS of the drawing.
proc bank_ports {} {
    set ports [concat [range AL 4] WLEN CLAMP RBL RWL PRE_B ISO_B SAE WEN HALF]
    for {set column 0} {$column < 16} {incr column} {
        foreach name {D C0 C1 C2 C3} { lappend ports ${name}_$column }
    }
    lappend ports ISO CAL_BUSY
    for {set column 0} {$column < 16} {incr column} { lappend ports DOUT_$column CAL_DOUT_$column }
    concat $ports VPWR VDDP VSS
}

proc bank_level {} {
    set text [header]
    append text [wrap [concat .subckt bank [bank_ports]]] \n
    append text [wrap [concat xrowdec [range AL 4] WLEN CLAMP [range wl 16] VDDP VSS rowdec]] \n
    append text "xreplica RBL RWL PRE_B VDDP VSS replica\n"
    set nets {}
    for {set column 0} {$column < 16} {incr column} {
        lappend nets D_$column C0_$column C1_$column C2_$column C3_$column q$column qb$column
    }
    append text [wrap [concat xcolumns [range wl 16] $nets PRE_B ISO_B SAE WEN HALF VPWR VDDP VSS columns]] \n
    for {set column 0} {$column < 16} {incr column} {
        append text "xdout$column q$column qb$column ISO CAL_BUSY DOUT_$column CAL_DOUT_$column VPWR VSS doutlatch\n"
    }
    append text ".ends bank\n"
    return $text
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [info script]] .. spice]}]
foreach {name body} [list array [array_level] core [core_level] macro [macro_level] bitarray [bitarray_level] \
        columns [columns_level] bank [bank_level]] {
    set stream [open [file join $folder $name.spice] w]
    puts -nonewline $stream $body
    close $stream
}
