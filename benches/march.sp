BAZOT march: two complementary patterns written and read in all sixteen words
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
vsource_clk source_clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 2.9n 6n)
xdrive_clk source_clk 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
vsource_ce source_ce 0 pwl(0 0 17n 0 17.1n {vdd})
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 17n 0 17.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 23n 0 23.1n {vdd} 29n {vdd} 29.1n 0 35n 0 35.1n {vdd} 41n {vdd} 41.1n 0 47n 0 47.1n {vdd} 53n {vdd} 53.1n 0 59n 0 59.1n {vdd} 65n {vdd} 65.1n 0 71n 0 71.1n {vdd} 77n {vdd} 77.1n 0 83n 0 83.1n {vdd} 89n {vdd} 89.1n 0 95n 0 95.1n {vdd} 101n {vdd} 101.1n 0 107n 0 107.1n {vdd} 113n {vdd} 113.1n 0 119n 0 119.1n {vdd} 125n {vdd} 125.1n 0 131n 0 131.1n {vdd} 137n {vdd} 137.1n 0 143n 0 143.1n {vdd} 149n {vdd} 149.1n 0 155n 0 155.1n {vdd} 161n {vdd} 161.1n 0 167n 0 167.1n {vdd} 173n {vdd} 173.1n 0 179n 0 179.1n {vdd} 185n {vdd} 185.1n 0 191n 0 191.1n {vdd} 197n {vdd} 197.1n 0 203n 0 203.1n {vdd} 209n {vdd} 209.1n 0 215n 0 215.1n {vdd} 221n {vdd} 221.1n 0 227n 0 227.1n {vdd} 233n {vdd} 233.1n 0 239n 0 239.1n {vdd} 245n {vdd} 245.1n 0 251n 0 251.1n {vdd} 257n {vdd} 257.1n 0 263n 0 263.1n {vdd} 269n {vdd} 269.1n 0 275n 0 275.1n {vdd} 281n {vdd} 281.1n 0 287n 0 287.1n {vdd} 293n {vdd} 293.1n 0 299n 0 299.1n {vdd} 305n {vdd} 305.1n 0 311n 0 311.1n {vdd} 317n {vdd} 317.1n 0 323n 0 323.1n {vdd} 329n {vdd} 329.1n 0 335n 0 335.1n {vdd} 341n {vdd} 341.1n 0 347n 0 347.1n {vdd} 353n {vdd} 353.1n 0 359n 0 359.1n {vdd} 365n {vdd} 365.1n 0 371n 0 371.1n {vdd} 377n {vdd} 377.1n 0 383n 0 383.1n {vdd} 389n {vdd} 389.1n 0 395n 0 395.1n {vdd})
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 29n 0 29.1n {vdd} 41n {vdd} 41.1n 0 53n 0 53.1n {vdd} 65n {vdd} 65.1n 0 77n 0 77.1n {vdd} 89n {vdd} 89.1n 0 101n 0 101.1n {vdd} 113n {vdd} 113.1n 0 125n 0 125.1n {vdd} 137n {vdd} 137.1n 0 149n 0 149.1n {vdd} 161n {vdd} 161.1n 0 173n 0 173.1n {vdd} 185n {vdd} 185.1n 0 197n 0 197.1n {vdd} 209n {vdd} 209.1n 0 221n 0 221.1n {vdd} 233n {vdd} 233.1n 0 245n 0 245.1n {vdd} 257n {vdd} 257.1n 0 269n 0 269.1n {vdd} 281n {vdd} 281.1n 0 293n 0 293.1n {vdd} 305n {vdd} 305.1n 0 317n 0 317.1n {vdd} 329n {vdd} 329.1n 0 341n 0 341.1n {vdd} 353n {vdd} 353.1n 0 365n 0 365.1n {vdd} 377n {vdd} 377.1n 0 389n 0 389.1n {vdd})
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 41n 0 41.1n {vdd} 65n {vdd} 65.1n 0 89n 0 89.1n {vdd} 113n {vdd} 113.1n 0 137n 0 137.1n {vdd} 161n {vdd} 161.1n 0 185n 0 185.1n {vdd} 209n {vdd} 209.1n 0 233n 0 233.1n {vdd} 257n {vdd} 257.1n 0 281n 0 281.1n {vdd} 305n {vdd} 305.1n 0 329n 0 329.1n {vdd} 353n {vdd} 353.1n 0 377n 0 377.1n {vdd})
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 65n 0 65.1n {vdd} 113n {vdd} 113.1n 0 161n 0 161.1n {vdd} 209n {vdd} 209.1n 0 257n 0 257.1n {vdd} 305n {vdd} 305.1n 0 353n 0 353.1n {vdd})
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 23n 0 23.1n {vdd} 29n {vdd} 29.1n 0 35n 0 35.1n {vdd} 41n {vdd} 41.1n 0 47n 0 47.1n {vdd} 53n {vdd} 53.1n 0 59n 0 59.1n {vdd} 65n {vdd} 65.1n 0 71n 0 71.1n {vdd} 77n {vdd} 77.1n 0 83n 0 83.1n {vdd} 89n {vdd} 89.1n 0 95n 0 95.1n {vdd} 101n {vdd} 101.1n 0 107n 0 107.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 215n {vdd} 215.1n 0 221n 0 221.1n {vdd} 227n {vdd} 227.1n 0 233n 0 233.1n {vdd} 239n {vdd} 239.1n 0 245n 0 245.1n {vdd} 251n {vdd} 251.1n 0 257n 0 257.1n {vdd} 263n {vdd} 263.1n 0 269n 0 269.1n {vdd} 275n {vdd} 275.1n 0 281n 0 281.1n {vdd} 287n {vdd} 287.1n 0 293n 0 293.1n {vdd} 299n {vdd} 299.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 17n 0 17.1n {vdd} 29n {vdd} 29.1n 0 41n 0 41.1n {vdd} 53n {vdd} 53.1n 0 65n 0 65.1n {vdd} 77n {vdd} 77.1n 0 89n 0 89.1n {vdd} 101n {vdd} 101.1n 0 221n 0 221.1n {vdd} 233n {vdd} 233.1n 0 245n 0 245.1n {vdd} 257n {vdd} 257.1n 0 269n 0 269.1n {vdd} 281n {vdd} 281.1n 0 293n 0 293.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 41n 0 41.1n {vdd} 65n {vdd} 65.1n 0 89n 0 89.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 233n {vdd} 233.1n 0 257n 0 257.1n {vdd} 281n {vdd} 281.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 17n 0 17.1n {vdd} 65n {vdd} 65.1n 0 257n 0 257.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 17n 0 17.1n {vdd} 23n {vdd} 23.1n 0 29n 0 29.1n {vdd} 35n {vdd} 35.1n 0 41n 0 41.1n {vdd} 47n {vdd} 47.1n 0 53n 0 53.1n {vdd} 59n {vdd} 59.1n 0 65n 0 65.1n {vdd} 71n {vdd} 71.1n 0 77n 0 77.1n {vdd} 83n {vdd} 83.1n 0 89n 0 89.1n {vdd} 95n {vdd} 95.1n 0 101n 0 101.1n {vdd} 107n {vdd} 107.1n 0 215n 0 215.1n {vdd} 221n {vdd} 221.1n 0 227n 0 227.1n {vdd} 233n {vdd} 233.1n 0 239n 0 239.1n {vdd} 245n {vdd} 245.1n 0 251n 0 251.1n {vdd} 257n {vdd} 257.1n 0 263n 0 263.1n {vdd} 269n {vdd} 269.1n 0 275n 0 275.1n {vdd} 281n {vdd} 281.1n 0 287n 0 287.1n {vdd} 293n {vdd} 293.1n 0 299n 0 299.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 29n 0 29.1n {vdd} 41n {vdd} 41.1n 0 53n 0 53.1n {vdd} 65n {vdd} 65.1n 0 77n 0 77.1n {vdd} 89n {vdd} 89.1n 0 101n 0 101.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 221n {vdd} 221.1n 0 233n 0 233.1n {vdd} 245n {vdd} 245.1n 0 257n 0 257.1n {vdd} 269n {vdd} 269.1n 0 281n 0 281.1n {vdd} 293n {vdd} 293.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 17n 0 17.1n {vdd} 41n {vdd} 41.1n 0 65n 0 65.1n {vdd} 89n {vdd} 89.1n 0 233n 0 233.1n {vdd} 257n {vdd} 257.1n 0 281n 0 281.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 65n 0 65.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 257n {vdd} 257.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 23n 0 23.1n {vdd} 29n {vdd} 29.1n 0 35n 0 35.1n {vdd} 41n {vdd} 41.1n 0 47n 0 47.1n {vdd} 53n {vdd} 53.1n 0 59n 0 59.1n {vdd} 65n {vdd} 65.1n 0 71n 0 71.1n {vdd} 77n {vdd} 77.1n 0 83n 0 83.1n {vdd} 89n {vdd} 89.1n 0 95n 0 95.1n {vdd} 101n {vdd} 101.1n 0 107n 0 107.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 215n {vdd} 215.1n 0 221n 0 221.1n {vdd} 227n {vdd} 227.1n 0 233n 0 233.1n {vdd} 239n {vdd} 239.1n 0 245n 0 245.1n {vdd} 251n {vdd} 251.1n 0 257n 0 257.1n {vdd} 263n {vdd} 263.1n 0 269n 0 269.1n {vdd} 275n {vdd} 275.1n 0 281n 0 281.1n {vdd} 287n {vdd} 287.1n 0 293n 0 293.1n {vdd} 299n {vdd} 299.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 17n 0 17.1n {vdd} 29n {vdd} 29.1n 0 41n 0 41.1n {vdd} 53n {vdd} 53.1n 0 65n 0 65.1n {vdd} 77n {vdd} 77.1n 0 89n 0 89.1n {vdd} 101n {vdd} 101.1n 0 221n 0 221.1n {vdd} 233n {vdd} 233.1n 0 245n 0 245.1n {vdd} 257n {vdd} 257.1n 0 269n 0 269.1n {vdd} 281n {vdd} 281.1n 0 293n 0 293.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 41n 0 41.1n {vdd} 65n {vdd} 65.1n 0 89n 0 89.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 233n {vdd} 233.1n 0 257n 0 257.1n {vdd} 281n {vdd} 281.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 17n 0 17.1n {vdd} 65n {vdd} 65.1n 0 257n 0 257.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 17n 0 17.1n {vdd} 23n {vdd} 23.1n 0 29n 0 29.1n {vdd} 35n {vdd} 35.1n 0 41n 0 41.1n {vdd} 47n {vdd} 47.1n 0 53n 0 53.1n {vdd} 59n {vdd} 59.1n 0 65n 0 65.1n {vdd} 71n {vdd} 71.1n 0 77n 0 77.1n {vdd} 83n {vdd} 83.1n 0 89n 0 89.1n {vdd} 95n {vdd} 95.1n 0 101n 0 101.1n {vdd} 107n {vdd} 107.1n 0 215n 0 215.1n {vdd} 221n {vdd} 221.1n 0 227n 0 227.1n {vdd} 233n {vdd} 233.1n 0 239n 0 239.1n {vdd} 245n {vdd} 245.1n 0 251n 0 251.1n {vdd} 257n {vdd} 257.1n 0 263n 0 263.1n {vdd} 269n {vdd} 269.1n 0 275n 0 275.1n {vdd} 281n {vdd} 281.1n 0 287n 0 287.1n {vdd} 293n {vdd} 293.1n 0 299n 0 299.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 29n 0 29.1n {vdd} 41n {vdd} 41.1n 0 53n 0 53.1n {vdd} 65n {vdd} 65.1n 0 77n 0 77.1n {vdd} 89n {vdd} 89.1n 0 101n 0 101.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 221n {vdd} 221.1n 0 233n 0 233.1n {vdd} 245n {vdd} 245.1n 0 257n 0 257.1n {vdd} 269n {vdd} 269.1n 0 281n 0 281.1n {vdd} 293n {vdd} 293.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 17n 0 17.1n {vdd} 41n {vdd} 41.1n 0 65n 0 65.1n {vdd} 89n {vdd} 89.1n 0 233n 0 233.1n {vdd} 257n {vdd} 257.1n 0 281n 0 281.1n {vdd} 305n {vdd} 305.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 65n 0 65.1n {vdd} 113n {vdd} 113.1n 0 209n 0 209.1n {vdd} 257n {vdd} 257.1n 0)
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

* CHECKS
.control
save v(vpwr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
save v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
save v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.2n 404n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran out0_0 find v(dout0) at=120.8n
meas tran out0_1 find v(dout1) at=120.8n
meas tran out0_2 find v(dout2) at=120.8n
meas tran out0_3 find v(dout3) at=120.8n
meas tran out0_4 find v(dout4) at=120.8n
meas tran out0_5 find v(dout5) at=120.8n
meas tran out0_6 find v(dout6) at=120.8n
meas tran out0_7 find v(dout7) at=120.8n
meas tran out0_8 find v(dout8) at=120.8n
meas tran out0_9 find v(dout9) at=120.8n
meas tran out0_10 find v(dout10) at=120.8n
meas tran out0_11 find v(dout11) at=120.8n
meas tran out0_12 find v(dout12) at=120.8n
meas tran out0_13 find v(dout13) at=120.8n
meas tran out0_14 find v(dout14) at=120.8n
meas tran out0_15 find v(dout15) at=120.8n
meas tran out1_0 find v(dout0) at=126.8n
meas tran out1_1 find v(dout1) at=126.8n
meas tran out1_2 find v(dout2) at=126.8n
meas tran out1_3 find v(dout3) at=126.8n
meas tran out1_4 find v(dout4) at=126.8n
meas tran out1_5 find v(dout5) at=126.8n
meas tran out1_6 find v(dout6) at=126.8n
meas tran out1_7 find v(dout7) at=126.8n
meas tran out1_8 find v(dout8) at=126.8n
meas tran out1_9 find v(dout9) at=126.8n
meas tran out1_10 find v(dout10) at=126.8n
meas tran out1_11 find v(dout11) at=126.8n
meas tran out1_12 find v(dout12) at=126.8n
meas tran out1_13 find v(dout13) at=126.8n
meas tran out1_14 find v(dout14) at=126.8n
meas tran out1_15 find v(dout15) at=126.8n
meas tran out2_0 find v(dout0) at=132.8n
meas tran out2_1 find v(dout1) at=132.8n
meas tran out2_2 find v(dout2) at=132.8n
meas tran out2_3 find v(dout3) at=132.8n
meas tran out2_4 find v(dout4) at=132.8n
meas tran out2_5 find v(dout5) at=132.8n
meas tran out2_6 find v(dout6) at=132.8n
meas tran out2_7 find v(dout7) at=132.8n
meas tran out2_8 find v(dout8) at=132.8n
meas tran out2_9 find v(dout9) at=132.8n
meas tran out2_10 find v(dout10) at=132.8n
meas tran out2_11 find v(dout11) at=132.8n
meas tran out2_12 find v(dout12) at=132.8n
meas tran out2_13 find v(dout13) at=132.8n
meas tran out2_14 find v(dout14) at=132.8n
meas tran out2_15 find v(dout15) at=132.8n
meas tran out3_0 find v(dout0) at=138.8n
meas tran out3_1 find v(dout1) at=138.8n
meas tran out3_2 find v(dout2) at=138.8n
meas tran out3_3 find v(dout3) at=138.8n
meas tran out3_4 find v(dout4) at=138.8n
meas tran out3_5 find v(dout5) at=138.8n
meas tran out3_6 find v(dout6) at=138.8n
meas tran out3_7 find v(dout7) at=138.8n
meas tran out3_8 find v(dout8) at=138.8n
meas tran out3_9 find v(dout9) at=138.8n
meas tran out3_10 find v(dout10) at=138.8n
meas tran out3_11 find v(dout11) at=138.8n
meas tran out3_12 find v(dout12) at=138.8n
meas tran out3_13 find v(dout13) at=138.8n
meas tran out3_14 find v(dout14) at=138.8n
meas tran out3_15 find v(dout15) at=138.8n
meas tran out4_0 find v(dout0) at=144.8n
meas tran out4_1 find v(dout1) at=144.8n
meas tran out4_2 find v(dout2) at=144.8n
meas tran out4_3 find v(dout3) at=144.8n
meas tran out4_4 find v(dout4) at=144.8n
meas tran out4_5 find v(dout5) at=144.8n
meas tran out4_6 find v(dout6) at=144.8n
meas tran out4_7 find v(dout7) at=144.8n
meas tran out4_8 find v(dout8) at=144.8n
meas tran out4_9 find v(dout9) at=144.8n
meas tran out4_10 find v(dout10) at=144.8n
meas tran out4_11 find v(dout11) at=144.8n
meas tran out4_12 find v(dout12) at=144.8n
meas tran out4_13 find v(dout13) at=144.8n
meas tran out4_14 find v(dout14) at=144.8n
meas tran out4_15 find v(dout15) at=144.8n
meas tran out5_0 find v(dout0) at=150.8n
meas tran out5_1 find v(dout1) at=150.8n
meas tran out5_2 find v(dout2) at=150.8n
meas tran out5_3 find v(dout3) at=150.8n
meas tran out5_4 find v(dout4) at=150.8n
meas tran out5_5 find v(dout5) at=150.8n
meas tran out5_6 find v(dout6) at=150.8n
meas tran out5_7 find v(dout7) at=150.8n
meas tran out5_8 find v(dout8) at=150.8n
meas tran out5_9 find v(dout9) at=150.8n
meas tran out5_10 find v(dout10) at=150.8n
meas tran out5_11 find v(dout11) at=150.8n
meas tran out5_12 find v(dout12) at=150.8n
meas tran out5_13 find v(dout13) at=150.8n
meas tran out5_14 find v(dout14) at=150.8n
meas tran out5_15 find v(dout15) at=150.8n
meas tran out6_0 find v(dout0) at=156.8n
meas tran out6_1 find v(dout1) at=156.8n
meas tran out6_2 find v(dout2) at=156.8n
meas tran out6_3 find v(dout3) at=156.8n
meas tran out6_4 find v(dout4) at=156.8n
meas tran out6_5 find v(dout5) at=156.8n
meas tran out6_6 find v(dout6) at=156.8n
meas tran out6_7 find v(dout7) at=156.8n
meas tran out6_8 find v(dout8) at=156.8n
meas tran out6_9 find v(dout9) at=156.8n
meas tran out6_10 find v(dout10) at=156.8n
meas tran out6_11 find v(dout11) at=156.8n
meas tran out6_12 find v(dout12) at=156.8n
meas tran out6_13 find v(dout13) at=156.8n
meas tran out6_14 find v(dout14) at=156.8n
meas tran out6_15 find v(dout15) at=156.8n
meas tran out7_0 find v(dout0) at=162.8n
meas tran out7_1 find v(dout1) at=162.8n
meas tran out7_2 find v(dout2) at=162.8n
meas tran out7_3 find v(dout3) at=162.8n
meas tran out7_4 find v(dout4) at=162.8n
meas tran out7_5 find v(dout5) at=162.8n
meas tran out7_6 find v(dout6) at=162.8n
meas tran out7_7 find v(dout7) at=162.8n
meas tran out7_8 find v(dout8) at=162.8n
meas tran out7_9 find v(dout9) at=162.8n
meas tran out7_10 find v(dout10) at=162.8n
meas tran out7_11 find v(dout11) at=162.8n
meas tran out7_12 find v(dout12) at=162.8n
meas tran out7_13 find v(dout13) at=162.8n
meas tran out7_14 find v(dout14) at=162.8n
meas tran out7_15 find v(dout15) at=162.8n
meas tran out8_0 find v(dout0) at=168.8n
meas tran out8_1 find v(dout1) at=168.8n
meas tran out8_2 find v(dout2) at=168.8n
meas tran out8_3 find v(dout3) at=168.8n
meas tran out8_4 find v(dout4) at=168.8n
meas tran out8_5 find v(dout5) at=168.8n
meas tran out8_6 find v(dout6) at=168.8n
meas tran out8_7 find v(dout7) at=168.8n
meas tran out8_8 find v(dout8) at=168.8n
meas tran out8_9 find v(dout9) at=168.8n
meas tran out8_10 find v(dout10) at=168.8n
meas tran out8_11 find v(dout11) at=168.8n
meas tran out8_12 find v(dout12) at=168.8n
meas tran out8_13 find v(dout13) at=168.8n
meas tran out8_14 find v(dout14) at=168.8n
meas tran out8_15 find v(dout15) at=168.8n
meas tran out9_0 find v(dout0) at=174.8n
meas tran out9_1 find v(dout1) at=174.8n
meas tran out9_2 find v(dout2) at=174.8n
meas tran out9_3 find v(dout3) at=174.8n
meas tran out9_4 find v(dout4) at=174.8n
meas tran out9_5 find v(dout5) at=174.8n
meas tran out9_6 find v(dout6) at=174.8n
meas tran out9_7 find v(dout7) at=174.8n
meas tran out9_8 find v(dout8) at=174.8n
meas tran out9_9 find v(dout9) at=174.8n
meas tran out9_10 find v(dout10) at=174.8n
meas tran out9_11 find v(dout11) at=174.8n
meas tran out9_12 find v(dout12) at=174.8n
meas tran out9_13 find v(dout13) at=174.8n
meas tran out9_14 find v(dout14) at=174.8n
meas tran out9_15 find v(dout15) at=174.8n
meas tran out10_0 find v(dout0) at=180.8n
meas tran out10_1 find v(dout1) at=180.8n
meas tran out10_2 find v(dout2) at=180.8n
meas tran out10_3 find v(dout3) at=180.8n
meas tran out10_4 find v(dout4) at=180.8n
meas tran out10_5 find v(dout5) at=180.8n
meas tran out10_6 find v(dout6) at=180.8n
meas tran out10_7 find v(dout7) at=180.8n
meas tran out10_8 find v(dout8) at=180.8n
meas tran out10_9 find v(dout9) at=180.8n
meas tran out10_10 find v(dout10) at=180.8n
meas tran out10_11 find v(dout11) at=180.8n
meas tran out10_12 find v(dout12) at=180.8n
meas tran out10_13 find v(dout13) at=180.8n
meas tran out10_14 find v(dout14) at=180.8n
meas tran out10_15 find v(dout15) at=180.8n
meas tran out11_0 find v(dout0) at=186.8n
meas tran out11_1 find v(dout1) at=186.8n
meas tran out11_2 find v(dout2) at=186.8n
meas tran out11_3 find v(dout3) at=186.8n
meas tran out11_4 find v(dout4) at=186.8n
meas tran out11_5 find v(dout5) at=186.8n
meas tran out11_6 find v(dout6) at=186.8n
meas tran out11_7 find v(dout7) at=186.8n
meas tran out11_8 find v(dout8) at=186.8n
meas tran out11_9 find v(dout9) at=186.8n
meas tran out11_10 find v(dout10) at=186.8n
meas tran out11_11 find v(dout11) at=186.8n
meas tran out11_12 find v(dout12) at=186.8n
meas tran out11_13 find v(dout13) at=186.8n
meas tran out11_14 find v(dout14) at=186.8n
meas tran out11_15 find v(dout15) at=186.8n
meas tran out12_0 find v(dout0) at=192.8n
meas tran out12_1 find v(dout1) at=192.8n
meas tran out12_2 find v(dout2) at=192.8n
meas tran out12_3 find v(dout3) at=192.8n
meas tran out12_4 find v(dout4) at=192.8n
meas tran out12_5 find v(dout5) at=192.8n
meas tran out12_6 find v(dout6) at=192.8n
meas tran out12_7 find v(dout7) at=192.8n
meas tran out12_8 find v(dout8) at=192.8n
meas tran out12_9 find v(dout9) at=192.8n
meas tran out12_10 find v(dout10) at=192.8n
meas tran out12_11 find v(dout11) at=192.8n
meas tran out12_12 find v(dout12) at=192.8n
meas tran out12_13 find v(dout13) at=192.8n
meas tran out12_14 find v(dout14) at=192.8n
meas tran out12_15 find v(dout15) at=192.8n
meas tran out13_0 find v(dout0) at=198.8n
meas tran out13_1 find v(dout1) at=198.8n
meas tran out13_2 find v(dout2) at=198.8n
meas tran out13_3 find v(dout3) at=198.8n
meas tran out13_4 find v(dout4) at=198.8n
meas tran out13_5 find v(dout5) at=198.8n
meas tran out13_6 find v(dout6) at=198.8n
meas tran out13_7 find v(dout7) at=198.8n
meas tran out13_8 find v(dout8) at=198.8n
meas tran out13_9 find v(dout9) at=198.8n
meas tran out13_10 find v(dout10) at=198.8n
meas tran out13_11 find v(dout11) at=198.8n
meas tran out13_12 find v(dout12) at=198.8n
meas tran out13_13 find v(dout13) at=198.8n
meas tran out13_14 find v(dout14) at=198.8n
meas tran out13_15 find v(dout15) at=198.8n
meas tran out14_0 find v(dout0) at=204.8n
meas tran out14_1 find v(dout1) at=204.8n
meas tran out14_2 find v(dout2) at=204.8n
meas tran out14_3 find v(dout3) at=204.8n
meas tran out14_4 find v(dout4) at=204.8n
meas tran out14_5 find v(dout5) at=204.8n
meas tran out14_6 find v(dout6) at=204.8n
meas tran out14_7 find v(dout7) at=204.8n
meas tran out14_8 find v(dout8) at=204.8n
meas tran out14_9 find v(dout9) at=204.8n
meas tran out14_10 find v(dout10) at=204.8n
meas tran out14_11 find v(dout11) at=204.8n
meas tran out14_12 find v(dout12) at=204.8n
meas tran out14_13 find v(dout13) at=204.8n
meas tran out14_14 find v(dout14) at=204.8n
meas tran out14_15 find v(dout15) at=204.8n
meas tran out15_0 find v(dout0) at=210.8n
meas tran out15_1 find v(dout1) at=210.8n
meas tran out15_2 find v(dout2) at=210.8n
meas tran out15_3 find v(dout3) at=210.8n
meas tran out15_4 find v(dout4) at=210.8n
meas tran out15_5 find v(dout5) at=210.8n
meas tran out15_6 find v(dout6) at=210.8n
meas tran out15_7 find v(dout7) at=210.8n
meas tran out15_8 find v(dout8) at=210.8n
meas tran out15_9 find v(dout9) at=210.8n
meas tran out15_10 find v(dout10) at=210.8n
meas tran out15_11 find v(dout11) at=210.8n
meas tran out15_12 find v(dout12) at=210.8n
meas tran out15_13 find v(dout13) at=210.8n
meas tran out15_14 find v(dout14) at=210.8n
meas tran out15_15 find v(dout15) at=210.8n
meas tran out16_0 find v(dout0) at=312.8n
meas tran out16_1 find v(dout1) at=312.8n
meas tran out16_2 find v(dout2) at=312.8n
meas tran out16_3 find v(dout3) at=312.8n
meas tran out16_4 find v(dout4) at=312.8n
meas tran out16_5 find v(dout5) at=312.8n
meas tran out16_6 find v(dout6) at=312.8n
meas tran out16_7 find v(dout7) at=312.8n
meas tran out16_8 find v(dout8) at=312.8n
meas tran out16_9 find v(dout9) at=312.8n
meas tran out16_10 find v(dout10) at=312.8n
meas tran out16_11 find v(dout11) at=312.8n
meas tran out16_12 find v(dout12) at=312.8n
meas tran out16_13 find v(dout13) at=312.8n
meas tran out16_14 find v(dout14) at=312.8n
meas tran out16_15 find v(dout15) at=312.8n
meas tran out17_0 find v(dout0) at=318.8n
meas tran out17_1 find v(dout1) at=318.8n
meas tran out17_2 find v(dout2) at=318.8n
meas tran out17_3 find v(dout3) at=318.8n
meas tran out17_4 find v(dout4) at=318.8n
meas tran out17_5 find v(dout5) at=318.8n
meas tran out17_6 find v(dout6) at=318.8n
meas tran out17_7 find v(dout7) at=318.8n
meas tran out17_8 find v(dout8) at=318.8n
meas tran out17_9 find v(dout9) at=318.8n
meas tran out17_10 find v(dout10) at=318.8n
meas tran out17_11 find v(dout11) at=318.8n
meas tran out17_12 find v(dout12) at=318.8n
meas tran out17_13 find v(dout13) at=318.8n
meas tran out17_14 find v(dout14) at=318.8n
meas tran out17_15 find v(dout15) at=318.8n
meas tran out18_0 find v(dout0) at=324.8n
meas tran out18_1 find v(dout1) at=324.8n
meas tran out18_2 find v(dout2) at=324.8n
meas tran out18_3 find v(dout3) at=324.8n
meas tran out18_4 find v(dout4) at=324.8n
meas tran out18_5 find v(dout5) at=324.8n
meas tran out18_6 find v(dout6) at=324.8n
meas tran out18_7 find v(dout7) at=324.8n
meas tran out18_8 find v(dout8) at=324.8n
meas tran out18_9 find v(dout9) at=324.8n
meas tran out18_10 find v(dout10) at=324.8n
meas tran out18_11 find v(dout11) at=324.8n
meas tran out18_12 find v(dout12) at=324.8n
meas tran out18_13 find v(dout13) at=324.8n
meas tran out18_14 find v(dout14) at=324.8n
meas tran out18_15 find v(dout15) at=324.8n
meas tran out19_0 find v(dout0) at=330.8n
meas tran out19_1 find v(dout1) at=330.8n
meas tran out19_2 find v(dout2) at=330.8n
meas tran out19_3 find v(dout3) at=330.8n
meas tran out19_4 find v(dout4) at=330.8n
meas tran out19_5 find v(dout5) at=330.8n
meas tran out19_6 find v(dout6) at=330.8n
meas tran out19_7 find v(dout7) at=330.8n
meas tran out19_8 find v(dout8) at=330.8n
meas tran out19_9 find v(dout9) at=330.8n
meas tran out19_10 find v(dout10) at=330.8n
meas tran out19_11 find v(dout11) at=330.8n
meas tran out19_12 find v(dout12) at=330.8n
meas tran out19_13 find v(dout13) at=330.8n
meas tran out19_14 find v(dout14) at=330.8n
meas tran out19_15 find v(dout15) at=330.8n
meas tran out20_0 find v(dout0) at=336.8n
meas tran out20_1 find v(dout1) at=336.8n
meas tran out20_2 find v(dout2) at=336.8n
meas tran out20_3 find v(dout3) at=336.8n
meas tran out20_4 find v(dout4) at=336.8n
meas tran out20_5 find v(dout5) at=336.8n
meas tran out20_6 find v(dout6) at=336.8n
meas tran out20_7 find v(dout7) at=336.8n
meas tran out20_8 find v(dout8) at=336.8n
meas tran out20_9 find v(dout9) at=336.8n
meas tran out20_10 find v(dout10) at=336.8n
meas tran out20_11 find v(dout11) at=336.8n
meas tran out20_12 find v(dout12) at=336.8n
meas tran out20_13 find v(dout13) at=336.8n
meas tran out20_14 find v(dout14) at=336.8n
meas tran out20_15 find v(dout15) at=336.8n
meas tran out21_0 find v(dout0) at=342.8n
meas tran out21_1 find v(dout1) at=342.8n
meas tran out21_2 find v(dout2) at=342.8n
meas tran out21_3 find v(dout3) at=342.8n
meas tran out21_4 find v(dout4) at=342.8n
meas tran out21_5 find v(dout5) at=342.8n
meas tran out21_6 find v(dout6) at=342.8n
meas tran out21_7 find v(dout7) at=342.8n
meas tran out21_8 find v(dout8) at=342.8n
meas tran out21_9 find v(dout9) at=342.8n
meas tran out21_10 find v(dout10) at=342.8n
meas tran out21_11 find v(dout11) at=342.8n
meas tran out21_12 find v(dout12) at=342.8n
meas tran out21_13 find v(dout13) at=342.8n
meas tran out21_14 find v(dout14) at=342.8n
meas tran out21_15 find v(dout15) at=342.8n
meas tran out22_0 find v(dout0) at=348.8n
meas tran out22_1 find v(dout1) at=348.8n
meas tran out22_2 find v(dout2) at=348.8n
meas tran out22_3 find v(dout3) at=348.8n
meas tran out22_4 find v(dout4) at=348.8n
meas tran out22_5 find v(dout5) at=348.8n
meas tran out22_6 find v(dout6) at=348.8n
meas tran out22_7 find v(dout7) at=348.8n
meas tran out22_8 find v(dout8) at=348.8n
meas tran out22_9 find v(dout9) at=348.8n
meas tran out22_10 find v(dout10) at=348.8n
meas tran out22_11 find v(dout11) at=348.8n
meas tran out22_12 find v(dout12) at=348.8n
meas tran out22_13 find v(dout13) at=348.8n
meas tran out22_14 find v(dout14) at=348.8n
meas tran out22_15 find v(dout15) at=348.8n
meas tran out23_0 find v(dout0) at=354.8n
meas tran out23_1 find v(dout1) at=354.8n
meas tran out23_2 find v(dout2) at=354.8n
meas tran out23_3 find v(dout3) at=354.8n
meas tran out23_4 find v(dout4) at=354.8n
meas tran out23_5 find v(dout5) at=354.8n
meas tran out23_6 find v(dout6) at=354.8n
meas tran out23_7 find v(dout7) at=354.8n
meas tran out23_8 find v(dout8) at=354.8n
meas tran out23_9 find v(dout9) at=354.8n
meas tran out23_10 find v(dout10) at=354.8n
meas tran out23_11 find v(dout11) at=354.8n
meas tran out23_12 find v(dout12) at=354.8n
meas tran out23_13 find v(dout13) at=354.8n
meas tran out23_14 find v(dout14) at=354.8n
meas tran out23_15 find v(dout15) at=354.8n
meas tran out24_0 find v(dout0) at=360.8n
meas tran out24_1 find v(dout1) at=360.8n
meas tran out24_2 find v(dout2) at=360.8n
meas tran out24_3 find v(dout3) at=360.8n
meas tran out24_4 find v(dout4) at=360.8n
meas tran out24_5 find v(dout5) at=360.8n
meas tran out24_6 find v(dout6) at=360.8n
meas tran out24_7 find v(dout7) at=360.8n
meas tran out24_8 find v(dout8) at=360.8n
meas tran out24_9 find v(dout9) at=360.8n
meas tran out24_10 find v(dout10) at=360.8n
meas tran out24_11 find v(dout11) at=360.8n
meas tran out24_12 find v(dout12) at=360.8n
meas tran out24_13 find v(dout13) at=360.8n
meas tran out24_14 find v(dout14) at=360.8n
meas tran out24_15 find v(dout15) at=360.8n
meas tran out25_0 find v(dout0) at=366.8n
meas tran out25_1 find v(dout1) at=366.8n
meas tran out25_2 find v(dout2) at=366.8n
meas tran out25_3 find v(dout3) at=366.8n
meas tran out25_4 find v(dout4) at=366.8n
meas tran out25_5 find v(dout5) at=366.8n
meas tran out25_6 find v(dout6) at=366.8n
meas tran out25_7 find v(dout7) at=366.8n
meas tran out25_8 find v(dout8) at=366.8n
meas tran out25_9 find v(dout9) at=366.8n
meas tran out25_10 find v(dout10) at=366.8n
meas tran out25_11 find v(dout11) at=366.8n
meas tran out25_12 find v(dout12) at=366.8n
meas tran out25_13 find v(dout13) at=366.8n
meas tran out25_14 find v(dout14) at=366.8n
meas tran out25_15 find v(dout15) at=366.8n
meas tran out26_0 find v(dout0) at=372.8n
meas tran out26_1 find v(dout1) at=372.8n
meas tran out26_2 find v(dout2) at=372.8n
meas tran out26_3 find v(dout3) at=372.8n
meas tran out26_4 find v(dout4) at=372.8n
meas tran out26_5 find v(dout5) at=372.8n
meas tran out26_6 find v(dout6) at=372.8n
meas tran out26_7 find v(dout7) at=372.8n
meas tran out26_8 find v(dout8) at=372.8n
meas tran out26_9 find v(dout9) at=372.8n
meas tran out26_10 find v(dout10) at=372.8n
meas tran out26_11 find v(dout11) at=372.8n
meas tran out26_12 find v(dout12) at=372.8n
meas tran out26_13 find v(dout13) at=372.8n
meas tran out26_14 find v(dout14) at=372.8n
meas tran out26_15 find v(dout15) at=372.8n
meas tran out27_0 find v(dout0) at=378.8n
meas tran out27_1 find v(dout1) at=378.8n
meas tran out27_2 find v(dout2) at=378.8n
meas tran out27_3 find v(dout3) at=378.8n
meas tran out27_4 find v(dout4) at=378.8n
meas tran out27_5 find v(dout5) at=378.8n
meas tran out27_6 find v(dout6) at=378.8n
meas tran out27_7 find v(dout7) at=378.8n
meas tran out27_8 find v(dout8) at=378.8n
meas tran out27_9 find v(dout9) at=378.8n
meas tran out27_10 find v(dout10) at=378.8n
meas tran out27_11 find v(dout11) at=378.8n
meas tran out27_12 find v(dout12) at=378.8n
meas tran out27_13 find v(dout13) at=378.8n
meas tran out27_14 find v(dout14) at=378.8n
meas tran out27_15 find v(dout15) at=378.8n
meas tran out28_0 find v(dout0) at=384.8n
meas tran out28_1 find v(dout1) at=384.8n
meas tran out28_2 find v(dout2) at=384.8n
meas tran out28_3 find v(dout3) at=384.8n
meas tran out28_4 find v(dout4) at=384.8n
meas tran out28_5 find v(dout5) at=384.8n
meas tran out28_6 find v(dout6) at=384.8n
meas tran out28_7 find v(dout7) at=384.8n
meas tran out28_8 find v(dout8) at=384.8n
meas tran out28_9 find v(dout9) at=384.8n
meas tran out28_10 find v(dout10) at=384.8n
meas tran out28_11 find v(dout11) at=384.8n
meas tran out28_12 find v(dout12) at=384.8n
meas tran out28_13 find v(dout13) at=384.8n
meas tran out28_14 find v(dout14) at=384.8n
meas tran out28_15 find v(dout15) at=384.8n
meas tran out29_0 find v(dout0) at=390.8n
meas tran out29_1 find v(dout1) at=390.8n
meas tran out29_2 find v(dout2) at=390.8n
meas tran out29_3 find v(dout3) at=390.8n
meas tran out29_4 find v(dout4) at=390.8n
meas tran out29_5 find v(dout5) at=390.8n
meas tran out29_6 find v(dout6) at=390.8n
meas tran out29_7 find v(dout7) at=390.8n
meas tran out29_8 find v(dout8) at=390.8n
meas tran out29_9 find v(dout9) at=390.8n
meas tran out29_10 find v(dout10) at=390.8n
meas tran out29_11 find v(dout11) at=390.8n
meas tran out29_12 find v(dout12) at=390.8n
meas tran out29_13 find v(dout13) at=390.8n
meas tran out29_14 find v(dout14) at=390.8n
meas tran out29_15 find v(dout15) at=390.8n
meas tran out30_0 find v(dout0) at=396.8n
meas tran out30_1 find v(dout1) at=396.8n
meas tran out30_2 find v(dout2) at=396.8n
meas tran out30_3 find v(dout3) at=396.8n
meas tran out30_4 find v(dout4) at=396.8n
meas tran out30_5 find v(dout5) at=396.8n
meas tran out30_6 find v(dout6) at=396.8n
meas tran out30_7 find v(dout7) at=396.8n
meas tran out30_8 find v(dout8) at=396.8n
meas tran out30_9 find v(dout9) at=396.8n
meas tran out30_10 find v(dout10) at=396.8n
meas tran out30_11 find v(dout11) at=396.8n
meas tran out30_12 find v(dout12) at=396.8n
meas tran out30_13 find v(dout13) at=396.8n
meas tran out30_14 find v(dout14) at=396.8n
meas tran out30_15 find v(dout15) at=396.8n
meas tran out31_0 find v(dout0) at=402.8n
meas tran out31_1 find v(dout1) at=402.8n
meas tran out31_2 find v(dout2) at=402.8n
meas tran out31_3 find v(dout3) at=402.8n
meas tran out31_4 find v(dout4) at=402.8n
meas tran out31_5 find v(dout5) at=402.8n
meas tran out31_6 find v(dout6) at=402.8n
meas tran out31_7 find v(dout7) at=402.8n
meas tran out31_8 find v(dout8) at=402.8n
meas tran out31_9 find v(dout9) at=402.8n
meas tran out31_10 find v(dout10) at=402.8n
meas tran out31_11 find v(dout11) at=402.8n
meas tran out31_12 find v(dout12) at=402.8n
meas tran out31_13 find v(dout13) at=402.8n
meas tran out31_14 find v(dout14) at=402.8n
meas tran out31_15 find v(dout15) at=402.8n
let wrong_bits = 0
let wrong_bits = wrong_bits + (out0_0 gt half) + (out0_1 lt half) + (out0_2 gt half) + (out0_3 lt half) + (out0_4 lt half) + (out0_5 gt half) + (out0_6 lt half) + (out0_7 gt half) + (out0_8 gt half) + (out0_9 lt half) + (out0_10 gt half) + (out0_11 lt half) + (out0_12 lt half) + (out0_13 gt half) + (out0_14 lt half) + (out0_15 gt half)
let wrong_bits = wrong_bits + (out1_0 lt half) + (out1_1 lt half) + (out1_2 gt half) + (out1_3 lt half) + (out1_4 gt half) + (out1_5 gt half) + (out1_6 lt half) + (out1_7 gt half) + (out1_8 lt half) + (out1_9 lt half) + (out1_10 gt half) + (out1_11 lt half) + (out1_12 gt half) + (out1_13 gt half) + (out1_14 lt half) + (out1_15 gt half)
let wrong_bits = wrong_bits + (out2_0 gt half) + (out2_1 gt half) + (out2_2 gt half) + (out2_3 lt half) + (out2_4 lt half) + (out2_5 lt half) + (out2_6 lt half) + (out2_7 gt half) + (out2_8 gt half) + (out2_9 gt half) + (out2_10 gt half) + (out2_11 lt half) + (out2_12 lt half) + (out2_13 lt half) + (out2_14 lt half) + (out2_15 gt half)
let wrong_bits = wrong_bits + (out3_0 lt half) + (out3_1 gt half) + (out3_2 gt half) + (out3_3 lt half) + (out3_4 gt half) + (out3_5 lt half) + (out3_6 lt half) + (out3_7 gt half) + (out3_8 lt half) + (out3_9 gt half) + (out3_10 gt half) + (out3_11 lt half) + (out3_12 gt half) + (out3_13 lt half) + (out3_14 lt half) + (out3_15 gt half)
let wrong_bits = wrong_bits + (out4_0 gt half) + (out4_1 lt half) + (out4_2 lt half) + (out4_3 lt half) + (out4_4 lt half) + (out4_5 gt half) + (out4_6 gt half) + (out4_7 gt half) + (out4_8 gt half) + (out4_9 lt half) + (out4_10 lt half) + (out4_11 lt half) + (out4_12 lt half) + (out4_13 gt half) + (out4_14 gt half) + (out4_15 gt half)
let wrong_bits = wrong_bits + (out5_0 lt half) + (out5_1 lt half) + (out5_2 lt half) + (out5_3 lt half) + (out5_4 gt half) + (out5_5 gt half) + (out5_6 gt half) + (out5_7 gt half) + (out5_8 lt half) + (out5_9 lt half) + (out5_10 lt half) + (out5_11 lt half) + (out5_12 gt half) + (out5_13 gt half) + (out5_14 gt half) + (out5_15 gt half)
let wrong_bits = wrong_bits + (out6_0 gt half) + (out6_1 gt half) + (out6_2 lt half) + (out6_3 lt half) + (out6_4 lt half) + (out6_5 lt half) + (out6_6 gt half) + (out6_7 gt half) + (out6_8 gt half) + (out6_9 gt half) + (out6_10 lt half) + (out6_11 lt half) + (out6_12 lt half) + (out6_13 lt half) + (out6_14 gt half) + (out6_15 gt half)
let wrong_bits = wrong_bits + (out7_0 lt half) + (out7_1 gt half) + (out7_2 lt half) + (out7_3 lt half) + (out7_4 gt half) + (out7_5 lt half) + (out7_6 gt half) + (out7_7 gt half) + (out7_8 lt half) + (out7_9 gt half) + (out7_10 lt half) + (out7_11 lt half) + (out7_12 gt half) + (out7_13 lt half) + (out7_14 gt half) + (out7_15 gt half)
let wrong_bits = wrong_bits + (out8_0 gt half) + (out8_1 lt half) + (out8_2 gt half) + (out8_3 gt half) + (out8_4 lt half) + (out8_5 gt half) + (out8_6 lt half) + (out8_7 lt half) + (out8_8 gt half) + (out8_9 lt half) + (out8_10 gt half) + (out8_11 gt half) + (out8_12 lt half) + (out8_13 gt half) + (out8_14 lt half) + (out8_15 lt half)
let wrong_bits = wrong_bits + (out9_0 lt half) + (out9_1 lt half) + (out9_2 gt half) + (out9_3 gt half) + (out9_4 gt half) + (out9_5 gt half) + (out9_6 lt half) + (out9_7 lt half) + (out9_8 lt half) + (out9_9 lt half) + (out9_10 gt half) + (out9_11 gt half) + (out9_12 gt half) + (out9_13 gt half) + (out9_14 lt half) + (out9_15 lt half)
let wrong_bits = wrong_bits + (out10_0 gt half) + (out10_1 gt half) + (out10_2 gt half) + (out10_3 gt half) + (out10_4 lt half) + (out10_5 lt half) + (out10_6 lt half) + (out10_7 lt half) + (out10_8 gt half) + (out10_9 gt half) + (out10_10 gt half) + (out10_11 gt half) + (out10_12 lt half) + (out10_13 lt half) + (out10_14 lt half) + (out10_15 lt half)
let wrong_bits = wrong_bits + (out11_0 lt half) + (out11_1 gt half) + (out11_2 gt half) + (out11_3 gt half) + (out11_4 gt half) + (out11_5 lt half) + (out11_6 lt half) + (out11_7 lt half) + (out11_8 lt half) + (out11_9 gt half) + (out11_10 gt half) + (out11_11 gt half) + (out11_12 gt half) + (out11_13 lt half) + (out11_14 lt half) + (out11_15 lt half)
let wrong_bits = wrong_bits + (out12_0 gt half) + (out12_1 lt half) + (out12_2 lt half) + (out12_3 gt half) + (out12_4 lt half) + (out12_5 gt half) + (out12_6 gt half) + (out12_7 lt half) + (out12_8 gt half) + (out12_9 lt half) + (out12_10 lt half) + (out12_11 gt half) + (out12_12 lt half) + (out12_13 gt half) + (out12_14 gt half) + (out12_15 lt half)
let wrong_bits = wrong_bits + (out13_0 lt half) + (out13_1 lt half) + (out13_2 lt half) + (out13_3 gt half) + (out13_4 gt half) + (out13_5 gt half) + (out13_6 gt half) + (out13_7 lt half) + (out13_8 lt half) + (out13_9 lt half) + (out13_10 lt half) + (out13_11 gt half) + (out13_12 gt half) + (out13_13 gt half) + (out13_14 gt half) + (out13_15 lt half)
let wrong_bits = wrong_bits + (out14_0 gt half) + (out14_1 gt half) + (out14_2 lt half) + (out14_3 gt half) + (out14_4 lt half) + (out14_5 lt half) + (out14_6 gt half) + (out14_7 lt half) + (out14_8 gt half) + (out14_9 gt half) + (out14_10 lt half) + (out14_11 gt half) + (out14_12 lt half) + (out14_13 lt half) + (out14_14 gt half) + (out14_15 lt half)
let wrong_bits = wrong_bits + (out15_0 lt half) + (out15_1 gt half) + (out15_2 lt half) + (out15_3 gt half) + (out15_4 gt half) + (out15_5 lt half) + (out15_6 gt half) + (out15_7 lt half) + (out15_8 lt half) + (out15_9 gt half) + (out15_10 lt half) + (out15_11 gt half) + (out15_12 gt half) + (out15_13 lt half) + (out15_14 gt half) + (out15_15 lt half)
let wrong_bits = wrong_bits + (out16_0 lt half) + (out16_1 gt half) + (out16_2 lt half) + (out16_3 gt half) + (out16_4 gt half) + (out16_5 lt half) + (out16_6 gt half) + (out16_7 lt half) + (out16_8 lt half) + (out16_9 gt half) + (out16_10 lt half) + (out16_11 gt half) + (out16_12 gt half) + (out16_13 lt half) + (out16_14 gt half) + (out16_15 lt half)
let wrong_bits = wrong_bits + (out17_0 gt half) + (out17_1 gt half) + (out17_2 lt half) + (out17_3 gt half) + (out17_4 lt half) + (out17_5 lt half) + (out17_6 gt half) + (out17_7 lt half) + (out17_8 gt half) + (out17_9 gt half) + (out17_10 lt half) + (out17_11 gt half) + (out17_12 lt half) + (out17_13 lt half) + (out17_14 gt half) + (out17_15 lt half)
let wrong_bits = wrong_bits + (out18_0 lt half) + (out18_1 lt half) + (out18_2 lt half) + (out18_3 gt half) + (out18_4 gt half) + (out18_5 gt half) + (out18_6 gt half) + (out18_7 lt half) + (out18_8 lt half) + (out18_9 lt half) + (out18_10 lt half) + (out18_11 gt half) + (out18_12 gt half) + (out18_13 gt half) + (out18_14 gt half) + (out18_15 lt half)
let wrong_bits = wrong_bits + (out19_0 gt half) + (out19_1 lt half) + (out19_2 lt half) + (out19_3 gt half) + (out19_4 lt half) + (out19_5 gt half) + (out19_6 gt half) + (out19_7 lt half) + (out19_8 gt half) + (out19_9 lt half) + (out19_10 lt half) + (out19_11 gt half) + (out19_12 lt half) + (out19_13 gt half) + (out19_14 gt half) + (out19_15 lt half)
let wrong_bits = wrong_bits + (out20_0 lt half) + (out20_1 gt half) + (out20_2 gt half) + (out20_3 gt half) + (out20_4 gt half) + (out20_5 lt half) + (out20_6 lt half) + (out20_7 lt half) + (out20_8 lt half) + (out20_9 gt half) + (out20_10 gt half) + (out20_11 gt half) + (out20_12 gt half) + (out20_13 lt half) + (out20_14 lt half) + (out20_15 lt half)
let wrong_bits = wrong_bits + (out21_0 gt half) + (out21_1 gt half) + (out21_2 gt half) + (out21_3 gt half) + (out21_4 lt half) + (out21_5 lt half) + (out21_6 lt half) + (out21_7 lt half) + (out21_8 gt half) + (out21_9 gt half) + (out21_10 gt half) + (out21_11 gt half) + (out21_12 lt half) + (out21_13 lt half) + (out21_14 lt half) + (out21_15 lt half)
let wrong_bits = wrong_bits + (out22_0 lt half) + (out22_1 lt half) + (out22_2 gt half) + (out22_3 gt half) + (out22_4 gt half) + (out22_5 gt half) + (out22_6 lt half) + (out22_7 lt half) + (out22_8 lt half) + (out22_9 lt half) + (out22_10 gt half) + (out22_11 gt half) + (out22_12 gt half) + (out22_13 gt half) + (out22_14 lt half) + (out22_15 lt half)
let wrong_bits = wrong_bits + (out23_0 gt half) + (out23_1 lt half) + (out23_2 gt half) + (out23_3 gt half) + (out23_4 lt half) + (out23_5 gt half) + (out23_6 lt half) + (out23_7 lt half) + (out23_8 gt half) + (out23_9 lt half) + (out23_10 gt half) + (out23_11 gt half) + (out23_12 lt half) + (out23_13 gt half) + (out23_14 lt half) + (out23_15 lt half)
let wrong_bits = wrong_bits + (out24_0 lt half) + (out24_1 gt half) + (out24_2 lt half) + (out24_3 lt half) + (out24_4 gt half) + (out24_5 lt half) + (out24_6 gt half) + (out24_7 gt half) + (out24_8 lt half) + (out24_9 gt half) + (out24_10 lt half) + (out24_11 lt half) + (out24_12 gt half) + (out24_13 lt half) + (out24_14 gt half) + (out24_15 gt half)
let wrong_bits = wrong_bits + (out25_0 gt half) + (out25_1 gt half) + (out25_2 lt half) + (out25_3 lt half) + (out25_4 lt half) + (out25_5 lt half) + (out25_6 gt half) + (out25_7 gt half) + (out25_8 gt half) + (out25_9 gt half) + (out25_10 lt half) + (out25_11 lt half) + (out25_12 lt half) + (out25_13 lt half) + (out25_14 gt half) + (out25_15 gt half)
let wrong_bits = wrong_bits + (out26_0 lt half) + (out26_1 lt half) + (out26_2 lt half) + (out26_3 lt half) + (out26_4 gt half) + (out26_5 gt half) + (out26_6 gt half) + (out26_7 gt half) + (out26_8 lt half) + (out26_9 lt half) + (out26_10 lt half) + (out26_11 lt half) + (out26_12 gt half) + (out26_13 gt half) + (out26_14 gt half) + (out26_15 gt half)
let wrong_bits = wrong_bits + (out27_0 gt half) + (out27_1 lt half) + (out27_2 lt half) + (out27_3 lt half) + (out27_4 lt half) + (out27_5 gt half) + (out27_6 gt half) + (out27_7 gt half) + (out27_8 gt half) + (out27_9 lt half) + (out27_10 lt half) + (out27_11 lt half) + (out27_12 lt half) + (out27_13 gt half) + (out27_14 gt half) + (out27_15 gt half)
let wrong_bits = wrong_bits + (out28_0 lt half) + (out28_1 gt half) + (out28_2 gt half) + (out28_3 lt half) + (out28_4 gt half) + (out28_5 lt half) + (out28_6 lt half) + (out28_7 gt half) + (out28_8 lt half) + (out28_9 gt half) + (out28_10 gt half) + (out28_11 lt half) + (out28_12 gt half) + (out28_13 lt half) + (out28_14 lt half) + (out28_15 gt half)
let wrong_bits = wrong_bits + (out29_0 gt half) + (out29_1 gt half) + (out29_2 gt half) + (out29_3 lt half) + (out29_4 lt half) + (out29_5 lt half) + (out29_6 lt half) + (out29_7 gt half) + (out29_8 gt half) + (out29_9 gt half) + (out29_10 gt half) + (out29_11 lt half) + (out29_12 lt half) + (out29_13 lt half) + (out29_14 lt half) + (out29_15 gt half)
let wrong_bits = wrong_bits + (out30_0 lt half) + (out30_1 lt half) + (out30_2 gt half) + (out30_3 lt half) + (out30_4 gt half) + (out30_5 gt half) + (out30_6 lt half) + (out30_7 gt half) + (out30_8 lt half) + (out30_9 lt half) + (out30_10 gt half) + (out30_11 lt half) + (out30_12 gt half) + (out30_13 gt half) + (out30_14 lt half) + (out30_15 gt half)
let wrong_bits = wrong_bits + (out31_0 gt half) + (out31_1 lt half) + (out31_2 gt half) + (out31_3 lt half) + (out31_4 lt half) + (out31_5 gt half) + (out31_6 lt half) + (out31_7 gt half) + (out31_8 gt half) + (out31_9 lt half) + (out31_10 gt half) + (out31_11 lt half) + (out31_12 lt half) + (out31_13 gt half) + (out31_14 lt half) + (out31_15 gt half)
print wrong_bits
.endc
.end
