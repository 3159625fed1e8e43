BAZOT access: clock to DOUT, slowest bit and edge, after a row of opposite data
* Typed out by scripts/benches.tcl; edit that script, then run it again.
.include spice/column.spice
.include spice/array.spice
.include spice/core.spice
.include spice/macro.spice

* SIMULATION
* A device whose terminals have not moved keeps its last evaluation; this saves about a sixth of a macro run.
.option bypass=1

* SUPPLIES
* The macro and the testbench drivers have their own sources, so the macro's current is measured alone.
* The supply node is not named vdd: ngspice 45 replaces such a node on the core's long instance line.
vdd vpwr 0 pwl(0 0 2n {vdd})
vdrive vdrive 0 pwl(0 0 2n {vdd})

* INPUT DRIVERS
vsource_clk source_clk 0 pulse(0 {vdd} 0n 0.1n 0.1n 4.9n 10n)
xdrive_clk source_clk 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd} 65n {vdd} 65.1n 0)
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0)
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0)
xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2
vsource_reset_n source_reset_n 0 pwl(0 0 8n 0 8.1n {vdd})
xdrive_reset_n source_reset_n 0 0 vdrive vdrive reset_n sky130_fd_sc_hd__buf_2

* MACRO WITH CODES AT MID TRIM
xmacro clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep reset_n ready vpwr 0 bazot_fixed

* OUTPUT LOADS
* Each DOUT drives a flip-flop D pin and 10 fF of route, and READY a buffer.
xload_ready ready 0 0 vdrive vdrive ready_load sky130_fd_sc_hd__buf_2
xload0 0 dout0 0 0 vdrive vdrive load_q0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 10f
xload1 0 dout1 0 0 vdrive vdrive load_q1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 0 10f
xload2 0 dout2 0 0 vdrive vdrive load_q2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 0 10f
xload3 0 dout3 0 0 vdrive vdrive load_q3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 10f
xload4 0 dout4 0 0 vdrive vdrive load_q4 sky130_fd_sc_hd__dfxtp_1
cload4 dout4 0 10f
xload5 0 dout5 0 0 vdrive vdrive load_q5 sky130_fd_sc_hd__dfxtp_1
cload5 dout5 0 10f
xload6 0 dout6 0 0 vdrive vdrive load_q6 sky130_fd_sc_hd__dfxtp_1
cload6 dout6 0 10f
xload7 0 dout7 0 0 vdrive vdrive load_q7 sky130_fd_sc_hd__dfxtp_1
cload7 dout7 0 10f
xload8 0 dout8 0 0 vdrive vdrive load_q8 sky130_fd_sc_hd__dfxtp_1
cload8 dout8 0 10f
xload9 0 dout9 0 0 vdrive vdrive load_q9 sky130_fd_sc_hd__dfxtp_1
cload9 dout9 0 10f
xload10 0 dout10 0 0 vdrive vdrive load_q10 sky130_fd_sc_hd__dfxtp_1
cload10 dout10 0 10f
xload11 0 dout11 0 0 vdrive vdrive load_q11 sky130_fd_sc_hd__dfxtp_1
cload11 dout11 0 10f
xload12 0 dout12 0 0 vdrive vdrive load_q12 sky130_fd_sc_hd__dfxtp_1
cload12 dout12 0 10f
xload13 0 dout13 0 0 vdrive vdrive load_q13 sky130_fd_sc_hd__dfxtp_1
cload13 dout13 0 10f
xload14 0 dout14 0 0 vdrive vdrive load_q14 sky130_fd_sc_hd__dfxtp_1
cload14 dout14 0 10f
xload15 0 dout15 0 0 vdrive vdrive load_q15 sky130_fd_sc_hd__dfxtp_1
cload15 dout15 0 10f

* LINE LOAD PROBES
vprobe_supply probe_supply 0 {vdd}
vprobe_bl probe_bl 0 pwl(0 {vdd} 4n {vdd} 5n {vdd-0.5})
vprobe_rbl probe_rbl 0 pwl(0 {vdd} 4n {vdd} 5n {vdd-0.5})
vprobe_wl probe_wl 0 pwl(0 0 4n 0 5n {vdd})
vprobe_rwl probe_rwl 0 pwl(0 0 4n 0 5n {vdd})
xprobe_column probe_bl probe_supply 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 probe_supply probe_supply 0 0 0
+ 0 0 0 probe_supply 0 probe_q probe_qb probe_supply probe_supply 0 column
xprobe_replica probe_rbl 0 probe_supply probe_supply 0 replica_column
xprobe_replica_rwl probe_supply probe_rwl probe_supply probe_supply 0 replica_column
xprobe_cell0 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell1 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell2 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell3 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell4 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell5 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell6 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell7 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell8 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell9 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell10 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell11 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell12 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell13 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell14 probe_supply probe_supply probe_wl probe_supply 0 bitcell
xprobe_cell15 probe_supply probe_supply probe_wl probe_supply 0 bitcell

* CHECKS
.control
save v(vpwr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
save v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(clk)
save v(xmacro.xcore.sae) v(xmacro.xcore.xarray.xcolumn0.xslice.sl) v(xmacro.xcore.xarray.xcolumn0.xslice.slb) v(xmacro.xcore.xarray.bl0) v(xmacro.xcore.xarray.blb0) v(xmacro.xcore.xarray.xcolumn1.xslice.sl)
save v(xmacro.xcore.xarray.xcolumn1.xslice.slb) v(xmacro.xcore.xarray.bl1) v(xmacro.xcore.xarray.blb1) v(xmacro.xcore.xarray.xcolumn2.xslice.sl) v(xmacro.xcore.xarray.xcolumn2.xslice.slb) v(xmacro.xcore.xarray.bl2)
save v(xmacro.xcore.xarray.blb2) v(xmacro.xcore.xarray.xcolumn3.xslice.sl) v(xmacro.xcore.xarray.xcolumn3.xslice.slb) v(xmacro.xcore.xarray.bl3) v(xmacro.xcore.xarray.blb3) v(xmacro.xcore.xarray.xcolumn4.xslice.sl)
save v(xmacro.xcore.xarray.xcolumn4.xslice.slb) v(xmacro.xcore.xarray.bl4) v(xmacro.xcore.xarray.blb4) v(xmacro.xcore.xarray.xcolumn5.xslice.sl) v(xmacro.xcore.xarray.xcolumn5.xslice.slb) v(xmacro.xcore.xarray.bl5)
save v(xmacro.xcore.xarray.blb5) v(xmacro.xcore.xarray.xcolumn6.xslice.sl) v(xmacro.xcore.xarray.xcolumn6.xslice.slb) v(xmacro.xcore.xarray.bl6) v(xmacro.xcore.xarray.blb6) v(xmacro.xcore.xarray.xcolumn7.xslice.sl)
save v(xmacro.xcore.xarray.xcolumn7.xslice.slb) v(xmacro.xcore.xarray.bl7) v(xmacro.xcore.xarray.blb7) v(xmacro.xcore.xarray.xcolumn8.xslice.sl) v(xmacro.xcore.xarray.xcolumn8.xslice.slb) v(xmacro.xcore.xarray.bl8)
save v(xmacro.xcore.xarray.blb8) v(xmacro.xcore.xarray.xcolumn9.xslice.sl) v(xmacro.xcore.xarray.xcolumn9.xslice.slb) v(xmacro.xcore.xarray.bl9) v(xmacro.xcore.xarray.blb9) v(xmacro.xcore.xarray.xcolumn10.xslice.sl)
save v(xmacro.xcore.xarray.xcolumn10.xslice.slb) v(xmacro.xcore.xarray.bl10) v(xmacro.xcore.xarray.blb10) v(xmacro.xcore.xarray.xcolumn11.xslice.sl) v(xmacro.xcore.xarray.xcolumn11.xslice.slb) v(xmacro.xcore.xarray.bl11)
save v(xmacro.xcore.xarray.blb11) v(xmacro.xcore.xarray.xcolumn12.xslice.sl) v(xmacro.xcore.xarray.xcolumn12.xslice.slb) v(xmacro.xcore.xarray.bl12) v(xmacro.xcore.xarray.blb12) v(xmacro.xcore.xarray.xcolumn13.xslice.sl)
save v(xmacro.xcore.xarray.xcolumn13.xslice.slb) v(xmacro.xcore.xarray.bl13) v(xmacro.xcore.xarray.blb13) v(xmacro.xcore.xarray.xcolumn14.xslice.sl) v(xmacro.xcore.xarray.xcolumn14.xslice.slb) v(xmacro.xcore.xarray.bl14)
save v(xmacro.xcore.xarray.blb14) v(xmacro.xcore.xarray.xcolumn15.xslice.sl) v(xmacro.xcore.xarray.xcolumn15.xslice.slb) v(xmacro.xcore.xarray.bl15) v(xmacro.xcore.xarray.blb15) i(vprobe_bl)
save i(vprobe_rbl) i(vprobe_wl) i(vprobe_rwl)
tran 0.1n 80n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran delay3_0 trig v(clk) val=$&half td=49n rise=1 targ v(dout0) val=$&half td=49n cross=1
meas tran delay3_1 trig v(clk) val=$&half td=49n rise=1 targ v(dout1) val=$&half td=49n cross=1
meas tran delay3_2 trig v(clk) val=$&half td=49n rise=1 targ v(dout2) val=$&half td=49n cross=1
meas tran delay3_3 trig v(clk) val=$&half td=49n rise=1 targ v(dout3) val=$&half td=49n cross=1
meas tran delay3_4 trig v(clk) val=$&half td=49n rise=1 targ v(dout4) val=$&half td=49n cross=1
meas tran delay3_5 trig v(clk) val=$&half td=49n rise=1 targ v(dout5) val=$&half td=49n cross=1
meas tran delay3_6 trig v(clk) val=$&half td=49n rise=1 targ v(dout6) val=$&half td=49n cross=1
meas tran delay3_7 trig v(clk) val=$&half td=49n rise=1 targ v(dout7) val=$&half td=49n cross=1
meas tran delay3_8 trig v(clk) val=$&half td=49n rise=1 targ v(dout8) val=$&half td=49n cross=1
meas tran delay3_9 trig v(clk) val=$&half td=49n rise=1 targ v(dout9) val=$&half td=49n cross=1
meas tran delay3_10 trig v(clk) val=$&half td=49n rise=1 targ v(dout10) val=$&half td=49n cross=1
meas tran delay3_11 trig v(clk) val=$&half td=49n rise=1 targ v(dout11) val=$&half td=49n cross=1
meas tran delay3_12 trig v(clk) val=$&half td=49n rise=1 targ v(dout12) val=$&half td=49n cross=1
meas tran delay3_13 trig v(clk) val=$&half td=49n rise=1 targ v(dout13) val=$&half td=49n cross=1
meas tran delay3_14 trig v(clk) val=$&half td=49n rise=1 targ v(dout14) val=$&half td=49n cross=1
meas tran delay3_15 trig v(clk) val=$&half td=49n rise=1 targ v(dout15) val=$&half td=49n cross=1
meas tran delay4_0 trig v(clk) val=$&half td=59n rise=1 targ v(dout0) val=$&half td=59n cross=1
meas tran delay4_1 trig v(clk) val=$&half td=59n rise=1 targ v(dout1) val=$&half td=59n cross=1
meas tran delay4_2 trig v(clk) val=$&half td=59n rise=1 targ v(dout2) val=$&half td=59n cross=1
meas tran delay4_3 trig v(clk) val=$&half td=59n rise=1 targ v(dout3) val=$&half td=59n cross=1
meas tran delay4_4 trig v(clk) val=$&half td=59n rise=1 targ v(dout4) val=$&half td=59n cross=1
meas tran delay4_5 trig v(clk) val=$&half td=59n rise=1 targ v(dout5) val=$&half td=59n cross=1
meas tran delay4_6 trig v(clk) val=$&half td=59n rise=1 targ v(dout6) val=$&half td=59n cross=1
meas tran delay4_7 trig v(clk) val=$&half td=59n rise=1 targ v(dout7) val=$&half td=59n cross=1
meas tran delay4_8 trig v(clk) val=$&half td=59n rise=1 targ v(dout8) val=$&half td=59n cross=1
meas tran delay4_9 trig v(clk) val=$&half td=59n rise=1 targ v(dout9) val=$&half td=59n cross=1
meas tran delay4_10 trig v(clk) val=$&half td=59n rise=1 targ v(dout10) val=$&half td=59n cross=1
meas tran delay4_11 trig v(clk) val=$&half td=59n rise=1 targ v(dout11) val=$&half td=59n cross=1
meas tran delay4_12 trig v(clk) val=$&half td=59n rise=1 targ v(dout12) val=$&half td=59n cross=1
meas tran delay4_13 trig v(clk) val=$&half td=59n rise=1 targ v(dout13) val=$&half td=59n cross=1
meas tran delay4_14 trig v(clk) val=$&half td=59n rise=1 targ v(dout14) val=$&half td=59n cross=1
meas tran delay4_15 trig v(clk) val=$&half td=59n rise=1 targ v(dout15) val=$&half td=59n cross=1
compose delays values delay3_0 delay3_1 delay3_2 delay3_3 delay3_4 delay3_5 delay3_6 delay3_7 delay3_8 delay3_9 delay3_10 delay3_11 delay3_12 delay3_13 delay3_14 delay3_15 delay4_0 delay4_1 delay4_2 delay4_3 delay4_4 delay4_5 delay4_6 delay4_7 delay4_8 delay4_9 delay4_10 delay4_11 delay4_12 delay4_13 delay4_14 delay4_15
let access_ns = vecmax(delays) * 1e9
print access_ns
* Split that the latch holds at SAE in every column on the read of word 10
let difference = v(xmacro.xcore.xarray.xcolumn0.xslice.sl) - v(xmacro.xcore.xarray.xcolumn0.xslice.slb)
meas tran split0 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn1.xslice.sl) - v(xmacro.xcore.xarray.xcolumn1.xslice.slb)
meas tran split1 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn2.xslice.sl) - v(xmacro.xcore.xarray.xcolumn2.xslice.slb)
meas tran split2 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn3.xslice.sl) - v(xmacro.xcore.xarray.xcolumn3.xslice.slb)
meas tran split3 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn4.xslice.sl) - v(xmacro.xcore.xarray.xcolumn4.xslice.slb)
meas tran split4 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn5.xslice.sl) - v(xmacro.xcore.xarray.xcolumn5.xslice.slb)
meas tran split5 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn6.xslice.sl) - v(xmacro.xcore.xarray.xcolumn6.xslice.slb)
meas tran split6 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn7.xslice.sl) - v(xmacro.xcore.xarray.xcolumn7.xslice.slb)
meas tran split7 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn8.xslice.sl) - v(xmacro.xcore.xarray.xcolumn8.xslice.slb)
meas tran split8 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn9.xslice.sl) - v(xmacro.xcore.xarray.xcolumn9.xslice.slb)
meas tran split9 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn10.xslice.sl) - v(xmacro.xcore.xarray.xcolumn10.xslice.slb)
meas tran split10 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn11.xslice.sl) - v(xmacro.xcore.xarray.xcolumn11.xslice.slb)
meas tran split11 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn12.xslice.sl) - v(xmacro.xcore.xarray.xcolumn12.xslice.slb)
meas tran split12 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn13.xslice.sl) - v(xmacro.xcore.xarray.xcolumn13.xslice.slb)
meas tran split13 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn14.xslice.sl) - v(xmacro.xcore.xarray.xcolumn14.xslice.slb)
meas tran split14 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
let difference = v(xmacro.xcore.xarray.xcolumn15.xslice.sl) - v(xmacro.xcore.xarray.xcolumn15.xslice.slb)
meas tran split15 find difference when v(xmacro.xcore.sae)=$&half rise=1 td=50n
compose splits values split0 split1 split2 split3 split4 split5 split6 split7 split8 split9 split10 split11 split12 split13 split14 split15
let split_mv = vecmin(abs(splits)) * 1e3
print split_mv
* Lowest bitline over the three reads, as a share of the supply
meas tran low_bl0 min v(xmacro.xcore.xarray.bl0) from=40n to=70n
meas tran low_blb0 min v(xmacro.xcore.xarray.blb0) from=40n to=70n
meas tran low_bl1 min v(xmacro.xcore.xarray.bl1) from=40n to=70n
meas tran low_blb1 min v(xmacro.xcore.xarray.blb1) from=40n to=70n
meas tran low_bl2 min v(xmacro.xcore.xarray.bl2) from=40n to=70n
meas tran low_blb2 min v(xmacro.xcore.xarray.blb2) from=40n to=70n
meas tran low_bl3 min v(xmacro.xcore.xarray.bl3) from=40n to=70n
meas tran low_blb3 min v(xmacro.xcore.xarray.blb3) from=40n to=70n
meas tran low_bl4 min v(xmacro.xcore.xarray.bl4) from=40n to=70n
meas tran low_blb4 min v(xmacro.xcore.xarray.blb4) from=40n to=70n
meas tran low_bl5 min v(xmacro.xcore.xarray.bl5) from=40n to=70n
meas tran low_blb5 min v(xmacro.xcore.xarray.blb5) from=40n to=70n
meas tran low_bl6 min v(xmacro.xcore.xarray.bl6) from=40n to=70n
meas tran low_blb6 min v(xmacro.xcore.xarray.blb6) from=40n to=70n
meas tran low_bl7 min v(xmacro.xcore.xarray.bl7) from=40n to=70n
meas tran low_blb7 min v(xmacro.xcore.xarray.blb7) from=40n to=70n
meas tran low_bl8 min v(xmacro.xcore.xarray.bl8) from=40n to=70n
meas tran low_blb8 min v(xmacro.xcore.xarray.blb8) from=40n to=70n
meas tran low_bl9 min v(xmacro.xcore.xarray.bl9) from=40n to=70n
meas tran low_blb9 min v(xmacro.xcore.xarray.blb9) from=40n to=70n
meas tran low_bl10 min v(xmacro.xcore.xarray.bl10) from=40n to=70n
meas tran low_blb10 min v(xmacro.xcore.xarray.blb10) from=40n to=70n
meas tran low_bl11 min v(xmacro.xcore.xarray.bl11) from=40n to=70n
meas tran low_blb11 min v(xmacro.xcore.xarray.blb11) from=40n to=70n
meas tran low_bl12 min v(xmacro.xcore.xarray.bl12) from=40n to=70n
meas tran low_blb12 min v(xmacro.xcore.xarray.blb12) from=40n to=70n
meas tran low_bl13 min v(xmacro.xcore.xarray.bl13) from=40n to=70n
meas tran low_blb13 min v(xmacro.xcore.xarray.blb13) from=40n to=70n
meas tran low_bl14 min v(xmacro.xcore.xarray.bl14) from=40n to=70n
meas tran low_blb14 min v(xmacro.xcore.xarray.blb14) from=40n to=70n
meas tran low_bl15 min v(xmacro.xcore.xarray.bl15) from=40n to=70n
meas tran low_blb15 min v(xmacro.xcore.xarray.blb15) from=40n to=70n
compose lows values low_bl0 low_blb0 low_bl1 low_blb1 low_bl2 low_blb2 low_bl3 low_blb3 low_bl4 low_blb4 low_bl5 low_blb5 low_bl6 low_blb6 low_bl7 low_blb7 low_bl8 low_blb8 low_bl9 low_blb9 low_bl10 low_blb10 low_bl11 low_blb11 low_bl12 low_blb12 low_bl13 low_blb13 low_bl14 low_blb14 low_bl15 low_blb15
let read_bitline_pct = vecmin(lows) / supply * 100
print read_bitline_pct
* Line loads from the charge of their probe steps, and the ratio of RBL to BL that the control was timed with
meas tran bl_charge integ i(vprobe_bl) from=4n to=8n
let bl_cap_ff = abs(bl_charge) / 0.5 * 1e15
print bl_cap_ff
meas tran rbl_charge integ i(vprobe_rbl) from=4n to=8n
let rbl_cap_ff = abs(rbl_charge) / 0.5 * 1e15
print rbl_cap_ff
meas tran wl_charge integ i(vprobe_wl) from=4n to=8n
let wl_cap_ff = abs(wl_charge) / supply * 1e15
print wl_cap_ff
meas tran rwl_charge integ i(vprobe_rwl) from=4n to=8n
let rwl_cap_ff = abs(rwl_charge) / supply * 1e15
print rwl_cap_ff
let rbl_ratio = rbl_cap_ff / bl_cap_ff
print rbl_ratio
* Column 0 through the reads, for the datasheet's read waveform
wrdata read_waveform.txt v(clk) v(xmacro.xcore.sae) v(xmacro.xcore.xarray.bl0) v(xmacro.xcore.xarray.blb0) v(dout0)
.endc
.end
