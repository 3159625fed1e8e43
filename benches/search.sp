BAZOT trim search on transistors: column 0 through its four bits and end check
* Typed out by scripts/benches.tcl; edit that script, then run it again.
.include spice/column.spice
.include spice/array.spice
.include spice/core.spice
.include spice/macro.spice
.include build/flow/bazot_trim.spice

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
vsource_ce source_ce 0 pwl(0 0)
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0)
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0)
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0)
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0)
xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2
vsource_reset_n source_reset_n 0 pwl(0 0 8n 0 8.1n {vdd})
xdrive_reset_n source_reset_n 0 0 vdrive vdrive reset_n sky130_fd_sc_hd__buf_2
vsource_cal source_cal 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_cal source_cal 0 0 vdrive vdrive cal sky130_fd_sc_hd__buf_2
vsource_code_shift source_code_shift 0 pwl(0 0)
xdrive_code_shift source_code_shift 0 0 vdrive vdrive code_shift sky130_fd_sc_hd__buf_2
vsource_code_load source_code_load 0 pwl(0 0)
xdrive_code_load source_code_load 0 0 vdrive vdrive code_load sky130_fd_sc_hd__buf_2
vsource_code_si source_code_si 0 pwl(0 0)
xdrive_code_si source_code_si 0 0 vdrive vdrive code_si sky130_fd_sc_hd__buf_2

* MACRO WITH ITS TRIM CONTROLLER
xmacro clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep reset_n ready cal cal_busy cal_fail code_shift code_load code_si code_so vpwr 0 bazot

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

* CHECKS
.control
save v(vpwr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
save v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.code0)
save v(xmacro.code1) v(xmacro.code2) v(xmacro.code3) v(xmacro.half) v(xmacro.cal_fire) v(xmacro.accept)
save v(dout0)
tran 0.1n 240n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran code0_1 find v(xmacro.code0) at=29n
meas tran code1_1 find v(xmacro.code1) at=29n
meas tran code2_1 find v(xmacro.code2) at=29n
meas tran code3_1 find v(xmacro.code3) at=29n
meas tran half_1 find v(xmacro.half) at=29n
meas tran fire_1 find v(xmacro.cal_fire) at=29n
meas tran accept_1 find v(xmacro.accept) at=29n
meas tran dout_1 find v(dout0) at=29n
let code_1 = (code0_1 gt half) + 2 * (code1_1 gt half) + 4 * (code2_1 gt half) + 8 * (code3_1 gt half)
let half_level_1 = half_1 gt half
let fire_level_1 = fire_1 gt half
let accept_level_1 = accept_1 gt half
let dout_level_1 = dout_1 gt half
print code_1 half_level_1 fire_level_1 accept_level_1 dout_level_1
meas tran code0_2 find v(xmacro.code0) at=39n
meas tran code1_2 find v(xmacro.code1) at=39n
meas tran code2_2 find v(xmacro.code2) at=39n
meas tran code3_2 find v(xmacro.code3) at=39n
meas tran half_2 find v(xmacro.half) at=39n
meas tran fire_2 find v(xmacro.cal_fire) at=39n
meas tran accept_2 find v(xmacro.accept) at=39n
meas tran dout_2 find v(dout0) at=39n
let code_2 = (code0_2 gt half) + 2 * (code1_2 gt half) + 4 * (code2_2 gt half) + 8 * (code3_2 gt half)
let half_level_2 = half_2 gt half
let fire_level_2 = fire_2 gt half
let accept_level_2 = accept_2 gt half
let dout_level_2 = dout_2 gt half
print code_2 half_level_2 fire_level_2 accept_level_2 dout_level_2
meas tran code0_3 find v(xmacro.code0) at=49n
meas tran code1_3 find v(xmacro.code1) at=49n
meas tran code2_3 find v(xmacro.code2) at=49n
meas tran code3_3 find v(xmacro.code3) at=49n
meas tran half_3 find v(xmacro.half) at=49n
meas tran fire_3 find v(xmacro.cal_fire) at=49n
meas tran accept_3 find v(xmacro.accept) at=49n
meas tran dout_3 find v(dout0) at=49n
let code_3 = (code0_3 gt half) + 2 * (code1_3 gt half) + 4 * (code2_3 gt half) + 8 * (code3_3 gt half)
let half_level_3 = half_3 gt half
let fire_level_3 = fire_3 gt half
let accept_level_3 = accept_3 gt half
let dout_level_3 = dout_3 gt half
print code_3 half_level_3 fire_level_3 accept_level_3 dout_level_3
meas tran code0_4 find v(xmacro.code0) at=59n
meas tran code1_4 find v(xmacro.code1) at=59n
meas tran code2_4 find v(xmacro.code2) at=59n
meas tran code3_4 find v(xmacro.code3) at=59n
meas tran half_4 find v(xmacro.half) at=59n
meas tran fire_4 find v(xmacro.cal_fire) at=59n
meas tran accept_4 find v(xmacro.accept) at=59n
meas tran dout_4 find v(dout0) at=59n
let code_4 = (code0_4 gt half) + 2 * (code1_4 gt half) + 4 * (code2_4 gt half) + 8 * (code3_4 gt half)
let half_level_4 = half_4 gt half
let fire_level_4 = fire_4 gt half
let accept_level_4 = accept_4 gt half
let dout_level_4 = dout_4 gt half
print code_4 half_level_4 fire_level_4 accept_level_4 dout_level_4
meas tran code0_5 find v(xmacro.code0) at=69n
meas tran code1_5 find v(xmacro.code1) at=69n
meas tran code2_5 find v(xmacro.code2) at=69n
meas tran code3_5 find v(xmacro.code3) at=69n
meas tran half_5 find v(xmacro.half) at=69n
meas tran fire_5 find v(xmacro.cal_fire) at=69n
meas tran accept_5 find v(xmacro.accept) at=69n
meas tran dout_5 find v(dout0) at=69n
let code_5 = (code0_5 gt half) + 2 * (code1_5 gt half) + 4 * (code2_5 gt half) + 8 * (code3_5 gt half)
let half_level_5 = half_5 gt half
let fire_level_5 = fire_5 gt half
let accept_level_5 = accept_5 gt half
let dout_level_5 = dout_5 gt half
print code_5 half_level_5 fire_level_5 accept_level_5 dout_level_5
meas tran code0_6 find v(xmacro.code0) at=79n
meas tran code1_6 find v(xmacro.code1) at=79n
meas tran code2_6 find v(xmacro.code2) at=79n
meas tran code3_6 find v(xmacro.code3) at=79n
meas tran half_6 find v(xmacro.half) at=79n
meas tran fire_6 find v(xmacro.cal_fire) at=79n
meas tran accept_6 find v(xmacro.accept) at=79n
meas tran dout_6 find v(dout0) at=79n
let code_6 = (code0_6 gt half) + 2 * (code1_6 gt half) + 4 * (code2_6 gt half) + 8 * (code3_6 gt half)
let half_level_6 = half_6 gt half
let fire_level_6 = fire_6 gt half
let accept_level_6 = accept_6 gt half
let dout_level_6 = dout_6 gt half
print code_6 half_level_6 fire_level_6 accept_level_6 dout_level_6
meas tran code0_7 find v(xmacro.code0) at=89n
meas tran code1_7 find v(xmacro.code1) at=89n
meas tran code2_7 find v(xmacro.code2) at=89n
meas tran code3_7 find v(xmacro.code3) at=89n
meas tran half_7 find v(xmacro.half) at=89n
meas tran fire_7 find v(xmacro.cal_fire) at=89n
meas tran accept_7 find v(xmacro.accept) at=89n
meas tran dout_7 find v(dout0) at=89n
let code_7 = (code0_7 gt half) + 2 * (code1_7 gt half) + 4 * (code2_7 gt half) + 8 * (code3_7 gt half)
let half_level_7 = half_7 gt half
let fire_level_7 = fire_7 gt half
let accept_level_7 = accept_7 gt half
let dout_level_7 = dout_7 gt half
print code_7 half_level_7 fire_level_7 accept_level_7 dout_level_7
meas tran code0_8 find v(xmacro.code0) at=99n
meas tran code1_8 find v(xmacro.code1) at=99n
meas tran code2_8 find v(xmacro.code2) at=99n
meas tran code3_8 find v(xmacro.code3) at=99n
meas tran half_8 find v(xmacro.half) at=99n
meas tran fire_8 find v(xmacro.cal_fire) at=99n
meas tran accept_8 find v(xmacro.accept) at=99n
meas tran dout_8 find v(dout0) at=99n
let code_8 = (code0_8 gt half) + 2 * (code1_8 gt half) + 4 * (code2_8 gt half) + 8 * (code3_8 gt half)
let half_level_8 = half_8 gt half
let fire_level_8 = fire_8 gt half
let accept_level_8 = accept_8 gt half
let dout_level_8 = dout_8 gt half
print code_8 half_level_8 fire_level_8 accept_level_8 dout_level_8
meas tran code0_9 find v(xmacro.code0) at=109n
meas tran code1_9 find v(xmacro.code1) at=109n
meas tran code2_9 find v(xmacro.code2) at=109n
meas tran code3_9 find v(xmacro.code3) at=109n
meas tran half_9 find v(xmacro.half) at=109n
meas tran fire_9 find v(xmacro.cal_fire) at=109n
meas tran accept_9 find v(xmacro.accept) at=109n
meas tran dout_9 find v(dout0) at=109n
let code_9 = (code0_9 gt half) + 2 * (code1_9 gt half) + 4 * (code2_9 gt half) + 8 * (code3_9 gt half)
let half_level_9 = half_9 gt half
let fire_level_9 = fire_9 gt half
let accept_level_9 = accept_9 gt half
let dout_level_9 = dout_9 gt half
print code_9 half_level_9 fire_level_9 accept_level_9 dout_level_9
meas tran code0_10 find v(xmacro.code0) at=119n
meas tran code1_10 find v(xmacro.code1) at=119n
meas tran code2_10 find v(xmacro.code2) at=119n
meas tran code3_10 find v(xmacro.code3) at=119n
meas tran half_10 find v(xmacro.half) at=119n
meas tran fire_10 find v(xmacro.cal_fire) at=119n
meas tran accept_10 find v(xmacro.accept) at=119n
meas tran dout_10 find v(dout0) at=119n
let code_10 = (code0_10 gt half) + 2 * (code1_10 gt half) + 4 * (code2_10 gt half) + 8 * (code3_10 gt half)
let half_level_10 = half_10 gt half
let fire_level_10 = fire_10 gt half
let accept_level_10 = accept_10 gt half
let dout_level_10 = dout_10 gt half
print code_10 half_level_10 fire_level_10 accept_level_10 dout_level_10
meas tran code0_11 find v(xmacro.code0) at=129n
meas tran code1_11 find v(xmacro.code1) at=129n
meas tran code2_11 find v(xmacro.code2) at=129n
meas tran code3_11 find v(xmacro.code3) at=129n
meas tran half_11 find v(xmacro.half) at=129n
meas tran fire_11 find v(xmacro.cal_fire) at=129n
meas tran accept_11 find v(xmacro.accept) at=129n
meas tran dout_11 find v(dout0) at=129n
let code_11 = (code0_11 gt half) + 2 * (code1_11 gt half) + 4 * (code2_11 gt half) + 8 * (code3_11 gt half)
let half_level_11 = half_11 gt half
let fire_level_11 = fire_11 gt half
let accept_level_11 = accept_11 gt half
let dout_level_11 = dout_11 gt half
print code_11 half_level_11 fire_level_11 accept_level_11 dout_level_11
meas tran code0_12 find v(xmacro.code0) at=139n
meas tran code1_12 find v(xmacro.code1) at=139n
meas tran code2_12 find v(xmacro.code2) at=139n
meas tran code3_12 find v(xmacro.code3) at=139n
meas tran half_12 find v(xmacro.half) at=139n
meas tran fire_12 find v(xmacro.cal_fire) at=139n
meas tran accept_12 find v(xmacro.accept) at=139n
meas tran dout_12 find v(dout0) at=139n
let code_12 = (code0_12 gt half) + 2 * (code1_12 gt half) + 4 * (code2_12 gt half) + 8 * (code3_12 gt half)
let half_level_12 = half_12 gt half
let fire_level_12 = fire_12 gt half
let accept_level_12 = accept_12 gt half
let dout_level_12 = dout_12 gt half
print code_12 half_level_12 fire_level_12 accept_level_12 dout_level_12
meas tran code0_13 find v(xmacro.code0) at=149n
meas tran code1_13 find v(xmacro.code1) at=149n
meas tran code2_13 find v(xmacro.code2) at=149n
meas tran code3_13 find v(xmacro.code3) at=149n
meas tran half_13 find v(xmacro.half) at=149n
meas tran fire_13 find v(xmacro.cal_fire) at=149n
meas tran accept_13 find v(xmacro.accept) at=149n
meas tran dout_13 find v(dout0) at=149n
let code_13 = (code0_13 gt half) + 2 * (code1_13 gt half) + 4 * (code2_13 gt half) + 8 * (code3_13 gt half)
let half_level_13 = half_13 gt half
let fire_level_13 = fire_13 gt half
let accept_level_13 = accept_13 gt half
let dout_level_13 = dout_13 gt half
print code_13 half_level_13 fire_level_13 accept_level_13 dout_level_13
meas tran code0_14 find v(xmacro.code0) at=159n
meas tran code1_14 find v(xmacro.code1) at=159n
meas tran code2_14 find v(xmacro.code2) at=159n
meas tran code3_14 find v(xmacro.code3) at=159n
meas tran half_14 find v(xmacro.half) at=159n
meas tran fire_14 find v(xmacro.cal_fire) at=159n
meas tran accept_14 find v(xmacro.accept) at=159n
meas tran dout_14 find v(dout0) at=159n
let code_14 = (code0_14 gt half) + 2 * (code1_14 gt half) + 4 * (code2_14 gt half) + 8 * (code3_14 gt half)
let half_level_14 = half_14 gt half
let fire_level_14 = fire_14 gt half
let accept_level_14 = accept_14 gt half
let dout_level_14 = dout_14 gt half
print code_14 half_level_14 fire_level_14 accept_level_14 dout_level_14
meas tran code0_15 find v(xmacro.code0) at=169n
meas tran code1_15 find v(xmacro.code1) at=169n
meas tran code2_15 find v(xmacro.code2) at=169n
meas tran code3_15 find v(xmacro.code3) at=169n
meas tran half_15 find v(xmacro.half) at=169n
meas tran fire_15 find v(xmacro.cal_fire) at=169n
meas tran accept_15 find v(xmacro.accept) at=169n
meas tran dout_15 find v(dout0) at=169n
let code_15 = (code0_15 gt half) + 2 * (code1_15 gt half) + 4 * (code2_15 gt half) + 8 * (code3_15 gt half)
let half_level_15 = half_15 gt half
let fire_level_15 = fire_15 gt half
let accept_level_15 = accept_15 gt half
let dout_level_15 = dout_15 gt half
print code_15 half_level_15 fire_level_15 accept_level_15 dout_level_15
meas tran code0_16 find v(xmacro.code0) at=179n
meas tran code1_16 find v(xmacro.code1) at=179n
meas tran code2_16 find v(xmacro.code2) at=179n
meas tran code3_16 find v(xmacro.code3) at=179n
meas tran half_16 find v(xmacro.half) at=179n
meas tran fire_16 find v(xmacro.cal_fire) at=179n
meas tran accept_16 find v(xmacro.accept) at=179n
meas tran dout_16 find v(dout0) at=179n
let code_16 = (code0_16 gt half) + 2 * (code1_16 gt half) + 4 * (code2_16 gt half) + 8 * (code3_16 gt half)
let half_level_16 = half_16 gt half
let fire_level_16 = fire_16 gt half
let accept_level_16 = accept_16 gt half
let dout_level_16 = dout_16 gt half
print code_16 half_level_16 fire_level_16 accept_level_16 dout_level_16
meas tran code0_17 find v(xmacro.code0) at=189n
meas tran code1_17 find v(xmacro.code1) at=189n
meas tran code2_17 find v(xmacro.code2) at=189n
meas tran code3_17 find v(xmacro.code3) at=189n
meas tran half_17 find v(xmacro.half) at=189n
meas tran fire_17 find v(xmacro.cal_fire) at=189n
meas tran accept_17 find v(xmacro.accept) at=189n
meas tran dout_17 find v(dout0) at=189n
let code_17 = (code0_17 gt half) + 2 * (code1_17 gt half) + 4 * (code2_17 gt half) + 8 * (code3_17 gt half)
let half_level_17 = half_17 gt half
let fire_level_17 = fire_17 gt half
let accept_level_17 = accept_17 gt half
let dout_level_17 = dout_17 gt half
print code_17 half_level_17 fire_level_17 accept_level_17 dout_level_17
meas tran code0_18 find v(xmacro.code0) at=199n
meas tran code1_18 find v(xmacro.code1) at=199n
meas tran code2_18 find v(xmacro.code2) at=199n
meas tran code3_18 find v(xmacro.code3) at=199n
meas tran half_18 find v(xmacro.half) at=199n
meas tran fire_18 find v(xmacro.cal_fire) at=199n
meas tran accept_18 find v(xmacro.accept) at=199n
meas tran dout_18 find v(dout0) at=199n
let code_18 = (code0_18 gt half) + 2 * (code1_18 gt half) + 4 * (code2_18 gt half) + 8 * (code3_18 gt half)
let half_level_18 = half_18 gt half
let fire_level_18 = fire_18 gt half
let accept_level_18 = accept_18 gt half
let dout_level_18 = dout_18 gt half
print code_18 half_level_18 fire_level_18 accept_level_18 dout_level_18
meas tran code0_19 find v(xmacro.code0) at=209n
meas tran code1_19 find v(xmacro.code1) at=209n
meas tran code2_19 find v(xmacro.code2) at=209n
meas tran code3_19 find v(xmacro.code3) at=209n
meas tran half_19 find v(xmacro.half) at=209n
meas tran fire_19 find v(xmacro.cal_fire) at=209n
meas tran accept_19 find v(xmacro.accept) at=209n
meas tran dout_19 find v(dout0) at=209n
let code_19 = (code0_19 gt half) + 2 * (code1_19 gt half) + 4 * (code2_19 gt half) + 8 * (code3_19 gt half)
let half_level_19 = half_19 gt half
let fire_level_19 = fire_19 gt half
let accept_level_19 = accept_19 gt half
let dout_level_19 = dout_19 gt half
print code_19 half_level_19 fire_level_19 accept_level_19 dout_level_19
meas tran code0_20 find v(xmacro.code0) at=219n
meas tran code1_20 find v(xmacro.code1) at=219n
meas tran code2_20 find v(xmacro.code2) at=219n
meas tran code3_20 find v(xmacro.code3) at=219n
meas tran half_20 find v(xmacro.half) at=219n
meas tran fire_20 find v(xmacro.cal_fire) at=219n
meas tran accept_20 find v(xmacro.accept) at=219n
meas tran dout_20 find v(dout0) at=219n
let code_20 = (code0_20 gt half) + 2 * (code1_20 gt half) + 4 * (code2_20 gt half) + 8 * (code3_20 gt half)
let half_level_20 = half_20 gt half
let fire_level_20 = fire_20 gt half
let accept_level_20 = accept_20 gt half
let dout_level_20 = dout_20 gt half
print code_20 half_level_20 fire_level_20 accept_level_20 dout_level_20
meas tran code0_21 find v(xmacro.code0) at=229n
meas tran code1_21 find v(xmacro.code1) at=229n
meas tran code2_21 find v(xmacro.code2) at=229n
meas tran code3_21 find v(xmacro.code3) at=229n
meas tran half_21 find v(xmacro.half) at=229n
meas tran fire_21 find v(xmacro.cal_fire) at=229n
meas tran accept_21 find v(xmacro.accept) at=229n
meas tran dout_21 find v(dout0) at=229n
let code_21 = (code0_21 gt half) + 2 * (code1_21 gt half) + 4 * (code2_21 gt half) + 8 * (code3_21 gt half)
let half_level_21 = half_21 gt half
let fire_level_21 = fire_21 gt half
let accept_level_21 = accept_21 gt half
let dout_level_21 = dout_21 gt half
print code_21 half_level_21 fire_level_21 accept_level_21 dout_level_21
meas tran code0_22 find v(xmacro.code0) at=239n
meas tran code1_22 find v(xmacro.code1) at=239n
meas tran code2_22 find v(xmacro.code2) at=239n
meas tran code3_22 find v(xmacro.code3) at=239n
meas tran half_22 find v(xmacro.half) at=239n
meas tran fire_22 find v(xmacro.cal_fire) at=239n
meas tran accept_22 find v(xmacro.accept) at=239n
meas tran dout_22 find v(dout0) at=239n
let code_22 = (code0_22 gt half) + 2 * (code1_22 gt half) + 4 * (code2_22 gt half) + 8 * (code3_22 gt half)
let half_level_22 = half_22 gt half
let fire_level_22 = fire_22 gt half
let accept_level_22 = accept_22 gt half
let dout_level_22 = dout_22 gt half
print code_22 half_level_22 fire_level_22 accept_level_22 dout_level_22
.endc
.end
