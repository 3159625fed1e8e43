BAZOT read power: reads at 100 MHz with all sixteen outputs toggling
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
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd})
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd})
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd})
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd})
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0)
xdrive_sleep source_sleep 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2
vsource_reset_n source_reset_n 0 pwl(0 0 8n 0 8.1n {vdd})
xdrive_reset_n source_reset_n 0 0 vdrive vdrive reset_n sky130_fd_sc_hd__buf_2
vsource_cal source_cal 0 pwl(0 0)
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
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vdd)
tran 0.2n 140n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
* Eight reads after two settling reads
meas tran current avg i(vdd) from=60n to=140n
let read_power_mw = -current * supply * 1e3
print read_power_mw
.endc
.end
