BAZOT trim firings: amplifiers fired with the wordlines off, on transistors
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
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 85n {vdd} 85.1n 0)
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0)
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 85n {vdd} 85.1n 0)
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0)
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0)
xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2
vsource_reset_n source_reset_n 0 pwl(0 0 8n 0 8.1n {vdd})
xdrive_reset_n source_reset_n 0 0 vdrive vdrive reset_n sky130_fd_sc_hd__buf_2
vsource_cal_busy source_cal_busy 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
xdrive_cal_busy source_cal_busy 0 0 vdrive vdrive cal_busy sky130_fd_sc_hd__buf_2
vsource_cal_fire source_cal_fire 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0)
xdrive_cal_fire source_cal_fire 0 0 vdrive vdrive cal_fire sky130_fd_sc_hd__buf_2

* CORE WITH FIXED CODES
xcore clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep reset_n ready accept cal_busy cal_fire
+ cal_dout0 cal_dout1 cal_dout2 cal_dout3 cal_dout4 cal_dout5 cal_dout6 cal_dout7 cal_dout8 cal_dout9 cal_dout10 cal_dout11 cal_dout12 cal_dout13 cal_dout14 cal_dout15
+ tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high
+ tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low tie_low tie_low tie_low tie_high tie_high tie_high tie_high tie_low vpwr 0 core
xtie 0 0 vpwr vpwr tie_high tie_low sky130_fd_sc_hd__conb_1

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
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.2n 100n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran out0_0 find v(dout0) at=38n
meas tran out0_1 find v(dout1) at=38n
meas tran out0_2 find v(dout2) at=38n
meas tran out0_3 find v(dout3) at=38n
meas tran out0_4 find v(dout4) at=38n
meas tran out0_5 find v(dout5) at=38n
meas tran out0_6 find v(dout6) at=38n
meas tran out0_7 find v(dout7) at=38n
meas tran out0_8 find v(dout8) at=38n
meas tran out0_9 find v(dout9) at=38n
meas tran out0_10 find v(dout10) at=38n
meas tran out0_11 find v(dout11) at=38n
meas tran out0_12 find v(dout12) at=38n
meas tran out0_13 find v(dout13) at=38n
meas tran out0_14 find v(dout14) at=38n
meas tran out0_15 find v(dout15) at=38n
meas tran out1_0 find v(dout0) at=48n
meas tran out1_1 find v(dout1) at=48n
meas tran out1_2 find v(dout2) at=48n
meas tran out1_3 find v(dout3) at=48n
meas tran out1_4 find v(dout4) at=48n
meas tran out1_5 find v(dout5) at=48n
meas tran out1_6 find v(dout6) at=48n
meas tran out1_7 find v(dout7) at=48n
meas tran out1_8 find v(dout8) at=48n
meas tran out1_9 find v(dout9) at=48n
meas tran out1_10 find v(dout10) at=48n
meas tran out1_11 find v(dout11) at=48n
meas tran out1_12 find v(dout12) at=48n
meas tran out1_13 find v(dout13) at=48n
meas tran out1_14 find v(dout14) at=48n
meas tran out1_15 find v(dout15) at=48n
meas tran out2_0 find v(dout0) at=58n
meas tran out2_1 find v(dout1) at=58n
meas tran out2_2 find v(dout2) at=58n
meas tran out2_3 find v(dout3) at=58n
meas tran out2_4 find v(dout4) at=58n
meas tran out2_5 find v(dout5) at=58n
meas tran out2_6 find v(dout6) at=58n
meas tran out2_7 find v(dout7) at=58n
meas tran out2_8 find v(dout8) at=58n
meas tran out2_9 find v(dout9) at=58n
meas tran out2_10 find v(dout10) at=58n
meas tran out2_11 find v(dout11) at=58n
meas tran out2_12 find v(dout12) at=58n
meas tran out2_13 find v(dout13) at=58n
meas tran out2_14 find v(dout14) at=58n
meas tran out2_15 find v(dout15) at=58n
meas tran out3_0 find v(dout0) at=68n
meas tran out3_1 find v(dout1) at=68n
meas tran out3_2 find v(dout2) at=68n
meas tran out3_3 find v(dout3) at=68n
meas tran out3_4 find v(dout4) at=68n
meas tran out3_5 find v(dout5) at=68n
meas tran out3_6 find v(dout6) at=68n
meas tran out3_7 find v(dout7) at=68n
meas tran out3_8 find v(dout8) at=68n
meas tran out3_9 find v(dout9) at=68n
meas tran out3_10 find v(dout10) at=68n
meas tran out3_11 find v(dout11) at=68n
meas tran out3_12 find v(dout12) at=68n
meas tran out3_13 find v(dout13) at=68n
meas tran out3_14 find v(dout14) at=68n
meas tran out3_15 find v(dout15) at=68n
meas tran out4_0 find v(dout0) at=78n
meas tran out4_1 find v(dout1) at=78n
meas tran out4_2 find v(dout2) at=78n
meas tran out4_3 find v(dout3) at=78n
meas tran out4_4 find v(dout4) at=78n
meas tran out4_5 find v(dout5) at=78n
meas tran out4_6 find v(dout6) at=78n
meas tran out4_7 find v(dout7) at=78n
meas tran out4_8 find v(dout8) at=78n
meas tran out4_9 find v(dout9) at=78n
meas tran out4_10 find v(dout10) at=78n
meas tran out4_11 find v(dout11) at=78n
meas tran out4_12 find v(dout12) at=78n
meas tran out4_13 find v(dout13) at=78n
meas tran out4_14 find v(dout14) at=78n
meas tran out4_15 find v(dout15) at=78n
meas tran out5_0 find v(dout0) at=88n
meas tran out5_1 find v(dout1) at=88n
meas tran out5_2 find v(dout2) at=88n
meas tran out5_3 find v(dout3) at=88n
meas tran out5_4 find v(dout4) at=88n
meas tran out5_5 find v(dout5) at=88n
meas tran out5_6 find v(dout6) at=88n
meas tran out5_7 find v(dout7) at=88n
meas tran out5_8 find v(dout8) at=88n
meas tran out5_9 find v(dout9) at=88n
meas tran out5_10 find v(dout10) at=88n
meas tran out5_11 find v(dout11) at=88n
meas tran out5_12 find v(dout12) at=88n
meas tran out5_13 find v(dout13) at=88n
meas tran out5_14 find v(dout14) at=88n
meas tran out5_15 find v(dout15) at=88n
let wrong_bits = 0
let wrong_bits = wrong_bits + (out0_0 gt half) + (out0_1 lt half) + (out0_2 gt half) + (out0_3 lt half) + (out0_4 gt half) + (out0_5 lt half) + (out0_6 gt half) + (out0_7 lt half) + (out0_8 gt half) + (out0_9 lt half) + (out0_10 gt half) + (out0_11 lt half) + (out0_12 gt half) + (out0_13 lt half) + (out0_14 gt half) + (out0_15 lt half)
let wrong_bits = wrong_bits + (out1_0 lt half) + (out1_1 gt half) + (out1_2 lt half) + (out1_3 gt half) + (out1_4 lt half) + (out1_5 gt half) + (out1_6 lt half) + (out1_7 gt half) + (out1_8 lt half) + (out1_9 gt half) + (out1_10 lt half) + (out1_11 gt half) + (out1_12 lt half) + (out1_13 gt half) + (out1_14 lt half) + (out1_15 gt half)
let wrong_bits = wrong_bits + (out2_0 lt half) + (out2_1 gt half) + (out2_2 lt half) + (out2_3 gt half) + (out2_4 lt half) + (out2_5 gt half) + (out2_6 lt half) + (out2_7 gt half) + (out2_8 lt half) + (out2_9 gt half) + (out2_10 lt half) + (out2_11 gt half) + (out2_12 lt half) + (out2_13 gt half) + (out2_14 lt half) + (out2_15 gt half)
let wrong_bits = wrong_bits + (out3_0 gt half) + (out3_1 lt half) + (out3_2 gt half) + (out3_3 lt half) + (out3_4 gt half) + (out3_5 lt half) + (out3_6 gt half) + (out3_7 lt half) + (out3_8 gt half) + (out3_9 lt half) + (out3_10 gt half) + (out3_11 lt half) + (out3_12 gt half) + (out3_13 lt half) + (out3_14 gt half) + (out3_15 lt half)
let wrong_bits = wrong_bits + (out4_0 lt half) + (out4_1 gt half) + (out4_2 lt half) + (out4_3 gt half) + (out4_4 lt half) + (out4_5 gt half) + (out4_6 lt half) + (out4_7 gt half) + (out4_8 lt half) + (out4_9 gt half) + (out4_10 lt half) + (out4_11 gt half) + (out4_12 lt half) + (out4_13 gt half) + (out4_14 lt half) + (out4_15 gt half)
let wrong_bits = wrong_bits + (out5_0 gt half) + (out5_1 lt half) + (out5_2 gt half) + (out5_3 lt half) + (out5_4 gt half) + (out5_5 lt half) + (out5_6 gt half) + (out5_7 lt half) + (out5_8 gt half) + (out5_9 lt half) + (out5_10 gt half) + (out5_11 lt half) + (out5_12 gt half) + (out5_13 lt half) + (out5_14 gt half) + (out5_15 lt half)
print wrong_bits
.endc
.end
