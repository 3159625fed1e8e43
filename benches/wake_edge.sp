BAZOT wake edge: the read requested on a clock edge just after READY rises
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
* How long before READY the moved clock edge comes at the pins; negative puts it after READY.
.param edge_lead=-0.25n
.param edge_at=90.0n
vlead lead 0 {edge_lead}

* INPUT DRIVERS
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_reset_n source_reset_n 0 pwl(0 0 8n 0 8.1n {vdd})
xdrive_reset_n source_reset_n 0 0 vdrive vdrive reset_n sky130_fd_sc_hd__buf_2

* CLOCK
* A 100 MHz clock up to power-down, then from edge_at on
vsource_clk source_clk 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 {edge_at+0n} 0 {edge_at+0.1n} {vdd} {edge_at+5n} {vdd} {edge_at+5.1n} 0 {edge_at+10n} 0 {edge_at+10.1n} {vdd} {edge_at+15n} {vdd} {edge_at+15.1n} 0 {edge_at+20n} 0 {edge_at+20.1n} {vdd} {edge_at+25n} {vdd} {edge_at+25.1n} 0 {edge_at+30n} 0 {edge_at+30.1n} {vdd} {edge_at+35n} {vdd} {edge_at+35.1n} 0)
xdrive_clk source_clk 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2

* CYCLE ENABLE
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd})
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2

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

* SLEEP
* High from the fourth cycle, low 3.5 ns after the last edge in power-down
vsource_sleep source_sleep 0 pwl(0 0 45n 0 45.1n {vdd} 83.5n {vdd} 83.6n 0)
xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2

* VDDP AND BITLINES TO 0 V IN POWER-DOWN
vsource_empty source_empty 0 pwl(0 0 61n 0 61.1n {vdd} 77n {vdd} 77.1n 0)
xdrive_empty source_empty 0 0 vdrive vdrive empty sky130_fd_sc_hd__buf_2
xempty0 xmacro.xcore.vddp empty 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xempty1 xmacro.xcore.rbl empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty2 xmacro.xcore.xarray.bl0 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty3 xmacro.xcore.xarray.blb0 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty4 xmacro.xcore.xarray.bl1 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty5 xmacro.xcore.xarray.blb1 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty6 xmacro.xcore.xarray.bl2 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty7 xmacro.xcore.xarray.blb2 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty8 xmacro.xcore.xarray.bl3 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty9 xmacro.xcore.xarray.blb3 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty10 xmacro.xcore.xarray.bl4 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty11 xmacro.xcore.xarray.blb4 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty12 xmacro.xcore.xarray.bl5 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty13 xmacro.xcore.xarray.blb5 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty14 xmacro.xcore.xarray.bl6 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty15 xmacro.xcore.xarray.blb6 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty16 xmacro.xcore.xarray.bl7 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty17 xmacro.xcore.xarray.blb7 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty18 xmacro.xcore.xarray.bl8 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty19 xmacro.xcore.xarray.blb8 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty20 xmacro.xcore.xarray.bl9 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty21 xmacro.xcore.xarray.blb9 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty22 xmacro.xcore.xarray.bl10 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty23 xmacro.xcore.xarray.blb10 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty24 xmacro.xcore.xarray.bl11 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty25 xmacro.xcore.xarray.blb11 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty26 xmacro.xcore.xarray.bl12 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty27 xmacro.xcore.xarray.blb12 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty28 xmacro.xcore.xarray.bl13 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty29 xmacro.xcore.xarray.blb13 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty30 xmacro.xcore.xarray.bl14 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty31 xmacro.xcore.xarray.blb14 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty32 xmacro.xcore.xarray.bl15 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xempty33 xmacro.xcore.xarray.blb15 empty 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHECKS
.control
save v(vpwr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
save v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(clk)
save v(sleep) v(ready) v(xmacro.xcore.vddp) v(lead)
* The first run stops once READY has risen.
tran 0.2n 100n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran sleep_fall when v(sleep)=$&half fall=1 td=70n
meas tran ready_rise when v(ready)=$&half rise=1 td=70n
meas tran clock_pin when v(clk)=$&half rise=1 td=79n
let moved = ready_rise - v(lead)[0] - (clock_pin - 80.0e-9)
alterparam edge_at = $&moved
* Three periods after the moved edge cover the read on the edge after it.
reset
tran 0.2n 120n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran sleep_fall when v(sleep)=$&half fall=1 td=70n
meas tran ready_rise when v(ready)=$&half rise=1 td=70n
meas tran edge_pin when v(clk)=$&half rise=1 td=81n
meas tran vddp_wake find v(xmacro.xcore.vddp) at=$&sleep_fall
meas tran turn0 when v(dout0)=$&half cross=1 td=$&sleep_fall
meas tran turn1 when v(dout1)=$&half cross=1 td=$&sleep_fall
meas tran turn2 when v(dout2)=$&half cross=1 td=$&sleep_fall
meas tran turn3 when v(dout3)=$&half cross=1 td=$&sleep_fall
meas tran turn4 when v(dout4)=$&half cross=1 td=$&sleep_fall
meas tran turn5 when v(dout5)=$&half cross=1 td=$&sleep_fall
meas tran turn6 when v(dout6)=$&half cross=1 td=$&sleep_fall
meas tran turn7 when v(dout7)=$&half cross=1 td=$&sleep_fall
meas tran turn8 when v(dout8)=$&half cross=1 td=$&sleep_fall
meas tran turn9 when v(dout9)=$&half cross=1 td=$&sleep_fall
meas tran turn10 when v(dout10)=$&half cross=1 td=$&sleep_fall
meas tran turn11 when v(dout11)=$&half cross=1 td=$&sleep_fall
meas tran turn12 when v(dout12)=$&half cross=1 td=$&sleep_fall
meas tran turn13 when v(dout13)=$&half cross=1 td=$&sleep_fall
meas tran turn14 when v(dout14)=$&half cross=1 td=$&sleep_fall
meas tran turn15 when v(dout15)=$&half cross=1 td=$&sleep_fall
compose turns values turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 turn15
let first_read_ns = (vecmax(turns) - sleep_fall) * 1e9
let ready_ns = (ready_rise - sleep_fall) * 1e9
let edge_before_ready_ns = (ready_rise - edge_pin) * 1e9
let vddp_at_wake_mv = vddp_wake * 1e3
print first_read_ns ready_ns edge_before_ready_ns vddp_at_wake_mv
let check_time = edge_pin + 8.0e-9
meas tran edge_out0 find v(dout0) at=$&check_time
meas tran edge_out1 find v(dout1) at=$&check_time
meas tran edge_out2 find v(dout2) at=$&check_time
meas tran edge_out3 find v(dout3) at=$&check_time
meas tran edge_out4 find v(dout4) at=$&check_time
meas tran edge_out5 find v(dout5) at=$&check_time
meas tran edge_out6 find v(dout6) at=$&check_time
meas tran edge_out7 find v(dout7) at=$&check_time
meas tran edge_out8 find v(dout8) at=$&check_time
meas tran edge_out9 find v(dout9) at=$&check_time
meas tran edge_out10 find v(dout10) at=$&check_time
meas tran edge_out11 find v(dout11) at=$&check_time
meas tran edge_out12 find v(dout12) at=$&check_time
meas tran edge_out13 find v(dout13) at=$&check_time
meas tran edge_out14 find v(dout14) at=$&check_time
meas tran edge_out15 find v(dout15) at=$&check_time
let wrong_bits = (edge_out0 gt half) + (edge_out1 lt half) + (edge_out2 lt half) + (edge_out3 gt half) + (edge_out4 lt half) + (edge_out5 gt half) + (edge_out6 gt half) + (edge_out7 lt half) + (edge_out8 gt half) + (edge_out9 gt half) + (edge_out10 lt half) + (edge_out11 lt half) + (edge_out12 lt half) + (edge_out13 lt half) + (edge_out14 gt half) + (edge_out15 gt half)
let edge_after_ready_ns = -edge_before_ready_ns
print wrong_bits edge_after_ready_ns
.endc
.end
