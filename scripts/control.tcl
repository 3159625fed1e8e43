#!/usr/bin/env tclsh

set out [open [lindex $argv 0] w]
puts $out "# Typed out by scripts/control.tcl; edit that script, then run it again."
set power "VPWR=VDDP VGND=VSS VPB=VDDP VNB=VSS"

proc device {name type drain gate source bulk width fingers {reason ""}} {
    global out
    set line "M $name $type $drain $gate $source $bulk $width 0.15 $fingers"
    if {$reason ne ""} { append line "   # $reason" }
    puts $out $line
}

proc driver {name input output pwidth pfingers nwidth nfingers reason} {
    device ${name}_p pfet_01v8 $output $input VDDP VDDP $pwidth $pfingers $reason
    device ${name}_n nfet_01v8 $output $input VSS VSS $nwidth $nfingers
}

proc cell {name type pins {reason ""}} {
    global out power
    set line "X $name sky130_fd_sc_hd__$type $pins $power"
    if {$reason ne ""} { append line "   # $reason" }
    puts $out $line
}

set data {}
set dq {}
for {set bit 0} {$bit < 16} {incr bit} { lappend data D$bit; lappend dq DQ$bit }
puts $out "port in CLK CE WE A0 A1 A2 A3 $data CAL_BUSY CAL_FIRE READY RST_B RBL"
puts $out "port out AL0 AL1 AL2 AL3 $dq PRE_B ISO_B SAE WEN WLEN RWL BUSY ACCEPT ARMED"
puts $out "port inout VDDP VSS"

puts $out "\n# INPUT LATCHES"
puts $out "# Every input latch stays closed from CLK rising until the cycle ends, so a short clock high phase cannot move the address or data under a running cycle."
cell hold or2_4 "A=CLK B=RUNX X=HOLD" "closes the address and mode latches right after CLK rises"
for {set bit 0} {$bit < 4} {incr bit} {
    cell address$bit dlxtn_1 "D=A$bit GATE_N=HOLD Q=AL$bit"
}
puts $out "# The data latches stay closed while WE is low, so reads do not clock them."
cell data_hold or3b_4 "A=CLK B=RUNX C_N=WE X=DATA_HOLD"
for {set bit 0} {$bit < 16} {incr bit} {
    cell data$bit dlxtn_1 "D=D$bit GATE_N=DATA_HOLD Q=DQ$bit"
}

puts $out "\n# CYCLE REQUEST"
cell request mux2_1 "A0=CE A1=CAL_FIRE S=CAL_BUSY X=REQUEST"
cell ready and2_1 "A=REQUEST B=READY X=GO_D"
cell write and2b_1 "A_N=CAL_BUSY B=WE X=WRITE_D"
cell go dlrtn_1 "D=GO_D GATE_N=HOLD RESET_B=RST_B Q=GO"
cell write_mode dlrtn_1 "D=WRITE_D GATE_N=HOLD RESET_B=RST_B Q=WR"
cell fire_mode dlrtn_1 "D=CAL_BUSY GATE_N=HOLD RESET_B=RST_B Q=FIRE"
cell read_mode inv_1 "A=WR Y=RD"
puts $out "# ACCEPT holds GO of the last edge until just after the next one, so the trim controller learns at its next edge whether the control took the firing."
cell accept dlrtp_1 "D=GO GATE=HOLD RESET_B=RST_B Q=ACCEPT"
puts $out "# ARMED copies the go gate and latch, held open, on READY and the reset release. READY at the pin waits for it, so an edge that finds READY high there finds GO_D already through the go latch."
cell armed_gate and2_1 "A=RST_B B=READY X=ARMED_D" "READY on the same pin as in the go gate"
cell armed dlrtn_1 "D=ARMED_D GATE_N=VSS RESET_B=RST_B Q=ARMED"

puts $out "\n# CLOCK EDGE PULSE"
puts $out "# START_B is low for one delay cell after CLK rises, long enough to set the cycle latch and short against the cycle, so the chain never depends on the clock's duty."
cell edge0 inv_1 "A=CLK Y=CLK1"
cell edge1 dlygate4sd1_1 "A=CLK1 X=CLKDB" "sets the start pulse width"
cell start nand3_4 "A=CLK B=CLKDB C=GO Y=START_B" "CLK on the input next to the output"

puts $out "\n# CYCLE LATCH"
cell run nand2_4 "A=START_B B=IDLE Y=RUN"
cell idle nand3_2 "A=RUN B=RST_B C=DONE_B Y=IDLE"
cell run_buffer buf_4 "A=RUN X=RUNX" "keeps the slow fanout off the latch node"

puts $out "\n# REPLICA DETECTOR"
cell detect inv_4 "A=RBL Y=TRIP"
cell trip1 inv_2 "A=TRIP Y=TRIPB"
cell trip2 inv_2 "A=TRIPB Y=TRIPBB"
puts $out "# A write holds its wordline one short delay cell past the trip, which gives the cell time to flip at fs_hot."
puts $out "# Reads stop WLEN from the replica bitline alone, so the trip enters the write path only in writes and TRIPW stays high in reads."
cell write_trip and2_1 "A=TRIP B=WR X=TRIP_WR"
cell write_delay dlygate4sd1_1 "A=TRIP_WR X=TRIPSEL"
cell trip_wordline nor2_2 "A=FIRE B=TRIPSEL Y=TRIPW"
puts $out "\n# WORDLINE ENABLE"
puts $out "# In a read the replica bitline itself turns WLEN off, two gates ahead of the trip. A write keeps WLEN through TRIPW, which waits for the write delay."
device wlen_run nfet_01v8 WLEN_B RUN WLEN_X1 VSS 2 1
device wlen_hold nfet_01v8 WLEN_X1 TRIPW WLEN_X2 VSS 2 1
device wlen_replica nfet_01v8 WLEN_X2 RBL VSS VSS 2 1
device wlen_write nfet_01v8 WLEN_X2 WR VSS VSS 2 1
device wlen_run_up pfet_01v8 WLEN_B RUN VDDP VDDP 1 1
device wlen_hold_up pfet_01v8 WLEN_B TRIPW VDDP VDDP 1 1
device wlen_replica_up pfet_01v8 WLEN_B RBL WLEN_X3 VDDP 4 1 "wide against the stack, so WLEN_B rises early on the replica bitline"
device wlen_write_up pfet_01v8 WLEN_X3 WR VDDP VDDP 4 1
driver wlen WLEN_B WLEN 8 2 4 1 "sixteen row gates and 20 fF of wire"

puts $out "\n# REPLICA WORDLINE"
puts $out "# As many stages from RUN as WLEN and the row decoder, so RWL does not rise ahead of the array wordline."
cell rwl0 inv_1 "A=RUNX Y=RWL1"
cell rwl1 inv_1 "A=RWL1 Y=RWL2"
cell rwl2 inv_2 "A=RWL2 Y=RWL_B"
cell rwl3 inv_8 "A=RWL_B Y=RWL" "32 gates and the drawn column's 15 fF of line, like a wordline"

puts $out "\n# SLICE DRIVERS"
driver pre_stage RUN PRE_RUN_B 4 1 2 1 "light on the cycle latch, a seventh of the output stage"
driver pre PRE_RUN_B PRE_B 28 7 14 7 "about 290 fF of slice gates and wire"
cell iso_read nand2_2 "A=RUN B=RD Y=ISO_X"
cell iso_gate nor2_4 "A=TRIP B=ISO_X Y=ISO_ON"
driver iso ISO_ON ISO_B 16 4 8 2 "about 250 fF of slice gates and wire"
puts $out "# SAE falls with DONE_B, two gates ahead of PRE_B, so the latch reset never meets a tail that is still on."
cell sae_gate nand4_2 "A=TRIPBB B=RUNX C=RD D=DONE_B Y=SAE_B" "two gates behind ISO_B"
driver sae SAE_B SAE 8 2 4 1 "about 65 fF of tail gates and wire"
puts $out "# WEN rises with the wordline, so the drivers hold both bitlines before the cell can discharge one, and falls a delay cell after it."
cell wen_hold dlygate4sd1_1 "A=TRIPW X=TRIPW_D"
cell wen_gate nand3_4 "A=TRIPW_D B=RUNX C=WR Y=WEN_B" "as many stages from RUN as the wordline"
driver wen WEN_B WEN 16 4 8 2 "about 250 fF of slice gates and wire"

puts $out "\n# CYCLE END"
puts $out "# SAE is held for the two delay cells, until Q and QB have reached the output latches."
cell hold0 dlygate4sd3_1 "A=TRIP X=TRIPD1"
cell hold1 dlygate4sd3_1 "A=TRIPD1 X=TRIPD2"
cell done inv_1 "A=TRIPD2 Y=DONE_B"
cell busy or2_2 "A=RUNX B=TRIP X=BUSY"
close $out
