BAZOT power-down raised during a write and a read, then every word read back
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
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0 295n 0 295.1n {vdd} 305n {vdd} 305.1n 0 355n 0 355.1n {vdd} 365n {vdd} 365.1n 0 415n 0 415.1n {vdd})
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0 295n 0 295.1n {vdd} 305n {vdd} 305.1n 0 355n 0 355.1n {vdd} 365n {vdd} 365.1n 0 425n 0 425.1n {vdd} 435n {vdd} 435.1n 0 445n 0 445.1n {vdd} 455n {vdd} 455.1n 0 465n 0 465.1n {vdd} 475n {vdd} 475.1n 0 485n 0 485.1n {vdd} 495n {vdd} 495.1n 0 505n 0 505.1n {vdd} 515n {vdd} 515.1n 0 525n 0 525.1n {vdd} 535n {vdd} 535.1n 0 545n 0 545.1n {vdd} 555n {vdd} 555.1n 0 565n 0 565.1n {vdd})
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0 435n 0 435.1n {vdd} 455n {vdd} 455.1n 0 475n 0 475.1n {vdd} 495n {vdd} 495.1n 0 515n 0 515.1n {vdd} 535n {vdd} 535.1n 0 555n 0 555.1n {vdd})
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 175n {vdd} 175.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0 295n 0 295.1n {vdd} 305n {vdd} 305.1n 0 455n 0 455.1n {vdd} 495n {vdd} 495.1n 0 535n 0 535.1n {vdd})
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 95n 0 95.1n {vdd} 175n {vdd} 175.1n 0 355n 0 355.1n {vdd} 365n {vdd} 365.1n 0 495n 0 495.1n {vdd})
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 185n {vdd} 185.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 15n 0 15.1n {vdd} 95n {vdd} 95.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd} 135n {vdd} 135.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 95n 0 95.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 185n {vdd} 185.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 15n 0 15.1n {vdd} 95n {vdd} 95.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd} 135n {vdd} 135.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 95n 0 95.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0 180.7n 0 180.8n {vdd} 215n {vdd} 215.1n 0 235n 0 235.1n {vdd} 275n {vdd} 275.1n 0 300.7n 0 300.8n {vdd} 335n {vdd} 335.1n 0 355n 0 355.1n {vdd} 395n {vdd} 395.1n 0)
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
tran 0.2n 580n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran out0_0 find v(dout0) at=338n
meas tran out0_1 find v(dout1) at=338n
meas tran out0_2 find v(dout2) at=338n
meas tran out0_3 find v(dout3) at=338n
meas tran out0_4 find v(dout4) at=338n
meas tran out0_5 find v(dout5) at=338n
meas tran out0_6 find v(dout6) at=338n
meas tran out0_7 find v(dout7) at=338n
meas tran out0_8 find v(dout8) at=338n
meas tran out0_9 find v(dout9) at=338n
meas tran out0_10 find v(dout10) at=338n
meas tran out0_11 find v(dout11) at=338n
meas tran out0_12 find v(dout12) at=338n
meas tran out0_13 find v(dout13) at=338n
meas tran out0_14 find v(dout14) at=338n
meas tran out0_15 find v(dout15) at=338n
meas tran out1_0 find v(dout0) at=398n
meas tran out1_1 find v(dout1) at=398n
meas tran out1_2 find v(dout2) at=398n
meas tran out1_3 find v(dout3) at=398n
meas tran out1_4 find v(dout4) at=398n
meas tran out1_5 find v(dout5) at=398n
meas tran out1_6 find v(dout6) at=398n
meas tran out1_7 find v(dout7) at=398n
meas tran out1_8 find v(dout8) at=398n
meas tran out1_9 find v(dout9) at=398n
meas tran out1_10 find v(dout10) at=398n
meas tran out1_11 find v(dout11) at=398n
meas tran out1_12 find v(dout12) at=398n
meas tran out1_13 find v(dout13) at=398n
meas tran out1_14 find v(dout14) at=398n
meas tran out1_15 find v(dout15) at=398n
meas tran out2_0 find v(dout0) at=428n
meas tran out2_1 find v(dout1) at=428n
meas tran out2_2 find v(dout2) at=428n
meas tran out2_3 find v(dout3) at=428n
meas tran out2_4 find v(dout4) at=428n
meas tran out2_5 find v(dout5) at=428n
meas tran out2_6 find v(dout6) at=428n
meas tran out2_7 find v(dout7) at=428n
meas tran out2_8 find v(dout8) at=428n
meas tran out2_9 find v(dout9) at=428n
meas tran out2_10 find v(dout10) at=428n
meas tran out2_11 find v(dout11) at=428n
meas tran out2_12 find v(dout12) at=428n
meas tran out2_13 find v(dout13) at=428n
meas tran out2_14 find v(dout14) at=428n
meas tran out2_15 find v(dout15) at=428n
meas tran out3_0 find v(dout0) at=438n
meas tran out3_1 find v(dout1) at=438n
meas tran out3_2 find v(dout2) at=438n
meas tran out3_3 find v(dout3) at=438n
meas tran out3_4 find v(dout4) at=438n
meas tran out3_5 find v(dout5) at=438n
meas tran out3_6 find v(dout6) at=438n
meas tran out3_7 find v(dout7) at=438n
meas tran out3_8 find v(dout8) at=438n
meas tran out3_9 find v(dout9) at=438n
meas tran out3_10 find v(dout10) at=438n
meas tran out3_11 find v(dout11) at=438n
meas tran out3_12 find v(dout12) at=438n
meas tran out3_13 find v(dout13) at=438n
meas tran out3_14 find v(dout14) at=438n
meas tran out3_15 find v(dout15) at=438n
meas tran out4_0 find v(dout0) at=448n
meas tran out4_1 find v(dout1) at=448n
meas tran out4_2 find v(dout2) at=448n
meas tran out4_3 find v(dout3) at=448n
meas tran out4_4 find v(dout4) at=448n
meas tran out4_5 find v(dout5) at=448n
meas tran out4_6 find v(dout6) at=448n
meas tran out4_7 find v(dout7) at=448n
meas tran out4_8 find v(dout8) at=448n
meas tran out4_9 find v(dout9) at=448n
meas tran out4_10 find v(dout10) at=448n
meas tran out4_11 find v(dout11) at=448n
meas tran out4_12 find v(dout12) at=448n
meas tran out4_13 find v(dout13) at=448n
meas tran out4_14 find v(dout14) at=448n
meas tran out4_15 find v(dout15) at=448n
meas tran out5_0 find v(dout0) at=458n
meas tran out5_1 find v(dout1) at=458n
meas tran out5_2 find v(dout2) at=458n
meas tran out5_3 find v(dout3) at=458n
meas tran out5_4 find v(dout4) at=458n
meas tran out5_5 find v(dout5) at=458n
meas tran out5_6 find v(dout6) at=458n
meas tran out5_7 find v(dout7) at=458n
meas tran out5_8 find v(dout8) at=458n
meas tran out5_9 find v(dout9) at=458n
meas tran out5_10 find v(dout10) at=458n
meas tran out5_11 find v(dout11) at=458n
meas tran out5_12 find v(dout12) at=458n
meas tran out5_13 find v(dout13) at=458n
meas tran out5_14 find v(dout14) at=458n
meas tran out5_15 find v(dout15) at=458n
meas tran out6_0 find v(dout0) at=468n
meas tran out6_1 find v(dout1) at=468n
meas tran out6_2 find v(dout2) at=468n
meas tran out6_3 find v(dout3) at=468n
meas tran out6_4 find v(dout4) at=468n
meas tran out6_5 find v(dout5) at=468n
meas tran out6_6 find v(dout6) at=468n
meas tran out6_7 find v(dout7) at=468n
meas tran out6_8 find v(dout8) at=468n
meas tran out6_9 find v(dout9) at=468n
meas tran out6_10 find v(dout10) at=468n
meas tran out6_11 find v(dout11) at=468n
meas tran out6_12 find v(dout12) at=468n
meas tran out6_13 find v(dout13) at=468n
meas tran out6_14 find v(dout14) at=468n
meas tran out6_15 find v(dout15) at=468n
meas tran out7_0 find v(dout0) at=478n
meas tran out7_1 find v(dout1) at=478n
meas tran out7_2 find v(dout2) at=478n
meas tran out7_3 find v(dout3) at=478n
meas tran out7_4 find v(dout4) at=478n
meas tran out7_5 find v(dout5) at=478n
meas tran out7_6 find v(dout6) at=478n
meas tran out7_7 find v(dout7) at=478n
meas tran out7_8 find v(dout8) at=478n
meas tran out7_9 find v(dout9) at=478n
meas tran out7_10 find v(dout10) at=478n
meas tran out7_11 find v(dout11) at=478n
meas tran out7_12 find v(dout12) at=478n
meas tran out7_13 find v(dout13) at=478n
meas tran out7_14 find v(dout14) at=478n
meas tran out7_15 find v(dout15) at=478n
meas tran out8_0 find v(dout0) at=488n
meas tran out8_1 find v(dout1) at=488n
meas tran out8_2 find v(dout2) at=488n
meas tran out8_3 find v(dout3) at=488n
meas tran out8_4 find v(dout4) at=488n
meas tran out8_5 find v(dout5) at=488n
meas tran out8_6 find v(dout6) at=488n
meas tran out8_7 find v(dout7) at=488n
meas tran out8_8 find v(dout8) at=488n
meas tran out8_9 find v(dout9) at=488n
meas tran out8_10 find v(dout10) at=488n
meas tran out8_11 find v(dout11) at=488n
meas tran out8_12 find v(dout12) at=488n
meas tran out8_13 find v(dout13) at=488n
meas tran out8_14 find v(dout14) at=488n
meas tran out8_15 find v(dout15) at=488n
meas tran out9_0 find v(dout0) at=498n
meas tran out9_1 find v(dout1) at=498n
meas tran out9_2 find v(dout2) at=498n
meas tran out9_3 find v(dout3) at=498n
meas tran out9_4 find v(dout4) at=498n
meas tran out9_5 find v(dout5) at=498n
meas tran out9_6 find v(dout6) at=498n
meas tran out9_7 find v(dout7) at=498n
meas tran out9_8 find v(dout8) at=498n
meas tran out9_9 find v(dout9) at=498n
meas tran out9_10 find v(dout10) at=498n
meas tran out9_11 find v(dout11) at=498n
meas tran out9_12 find v(dout12) at=498n
meas tran out9_13 find v(dout13) at=498n
meas tran out9_14 find v(dout14) at=498n
meas tran out9_15 find v(dout15) at=498n
meas tran out10_0 find v(dout0) at=508n
meas tran out10_1 find v(dout1) at=508n
meas tran out10_2 find v(dout2) at=508n
meas tran out10_3 find v(dout3) at=508n
meas tran out10_4 find v(dout4) at=508n
meas tran out10_5 find v(dout5) at=508n
meas tran out10_6 find v(dout6) at=508n
meas tran out10_7 find v(dout7) at=508n
meas tran out10_8 find v(dout8) at=508n
meas tran out10_9 find v(dout9) at=508n
meas tran out10_10 find v(dout10) at=508n
meas tran out10_11 find v(dout11) at=508n
meas tran out10_12 find v(dout12) at=508n
meas tran out10_13 find v(dout13) at=508n
meas tran out10_14 find v(dout14) at=508n
meas tran out10_15 find v(dout15) at=508n
meas tran out11_0 find v(dout0) at=518n
meas tran out11_1 find v(dout1) at=518n
meas tran out11_2 find v(dout2) at=518n
meas tran out11_3 find v(dout3) at=518n
meas tran out11_4 find v(dout4) at=518n
meas tran out11_5 find v(dout5) at=518n
meas tran out11_6 find v(dout6) at=518n
meas tran out11_7 find v(dout7) at=518n
meas tran out11_8 find v(dout8) at=518n
meas tran out11_9 find v(dout9) at=518n
meas tran out11_10 find v(dout10) at=518n
meas tran out11_11 find v(dout11) at=518n
meas tran out11_12 find v(dout12) at=518n
meas tran out11_13 find v(dout13) at=518n
meas tran out11_14 find v(dout14) at=518n
meas tran out11_15 find v(dout15) at=518n
meas tran out12_0 find v(dout0) at=528n
meas tran out12_1 find v(dout1) at=528n
meas tran out12_2 find v(dout2) at=528n
meas tran out12_3 find v(dout3) at=528n
meas tran out12_4 find v(dout4) at=528n
meas tran out12_5 find v(dout5) at=528n
meas tran out12_6 find v(dout6) at=528n
meas tran out12_7 find v(dout7) at=528n
meas tran out12_8 find v(dout8) at=528n
meas tran out12_9 find v(dout9) at=528n
meas tran out12_10 find v(dout10) at=528n
meas tran out12_11 find v(dout11) at=528n
meas tran out12_12 find v(dout12) at=528n
meas tran out12_13 find v(dout13) at=528n
meas tran out12_14 find v(dout14) at=528n
meas tran out12_15 find v(dout15) at=528n
meas tran out13_0 find v(dout0) at=538n
meas tran out13_1 find v(dout1) at=538n
meas tran out13_2 find v(dout2) at=538n
meas tran out13_3 find v(dout3) at=538n
meas tran out13_4 find v(dout4) at=538n
meas tran out13_5 find v(dout5) at=538n
meas tran out13_6 find v(dout6) at=538n
meas tran out13_7 find v(dout7) at=538n
meas tran out13_8 find v(dout8) at=538n
meas tran out13_9 find v(dout9) at=538n
meas tran out13_10 find v(dout10) at=538n
meas tran out13_11 find v(dout11) at=538n
meas tran out13_12 find v(dout12) at=538n
meas tran out13_13 find v(dout13) at=538n
meas tran out13_14 find v(dout14) at=538n
meas tran out13_15 find v(dout15) at=538n
meas tran out14_0 find v(dout0) at=548n
meas tran out14_1 find v(dout1) at=548n
meas tran out14_2 find v(dout2) at=548n
meas tran out14_3 find v(dout3) at=548n
meas tran out14_4 find v(dout4) at=548n
meas tran out14_5 find v(dout5) at=548n
meas tran out14_6 find v(dout6) at=548n
meas tran out14_7 find v(dout7) at=548n
meas tran out14_8 find v(dout8) at=548n
meas tran out14_9 find v(dout9) at=548n
meas tran out14_10 find v(dout10) at=548n
meas tran out14_11 find v(dout11) at=548n
meas tran out14_12 find v(dout12) at=548n
meas tran out14_13 find v(dout13) at=548n
meas tran out14_14 find v(dout14) at=548n
meas tran out14_15 find v(dout15) at=548n
meas tran out15_0 find v(dout0) at=558n
meas tran out15_1 find v(dout1) at=558n
meas tran out15_2 find v(dout2) at=558n
meas tran out15_3 find v(dout3) at=558n
meas tran out15_4 find v(dout4) at=558n
meas tran out15_5 find v(dout5) at=558n
meas tran out15_6 find v(dout6) at=558n
meas tran out15_7 find v(dout7) at=558n
meas tran out15_8 find v(dout8) at=558n
meas tran out15_9 find v(dout9) at=558n
meas tran out15_10 find v(dout10) at=558n
meas tran out15_11 find v(dout11) at=558n
meas tran out15_12 find v(dout12) at=558n
meas tran out15_13 find v(dout13) at=558n
meas tran out15_14 find v(dout14) at=558n
meas tran out15_15 find v(dout15) at=558n
meas tran out16_0 find v(dout0) at=568n
meas tran out16_1 find v(dout1) at=568n
meas tran out16_2 find v(dout2) at=568n
meas tran out16_3 find v(dout3) at=568n
meas tran out16_4 find v(dout4) at=568n
meas tran out16_5 find v(dout5) at=568n
meas tran out16_6 find v(dout6) at=568n
meas tran out16_7 find v(dout7) at=568n
meas tran out16_8 find v(dout8) at=568n
meas tran out16_9 find v(dout9) at=568n
meas tran out16_10 find v(dout10) at=568n
meas tran out16_11 find v(dout11) at=568n
meas tran out16_12 find v(dout12) at=568n
meas tran out16_13 find v(dout13) at=568n
meas tran out16_14 find v(dout14) at=568n
meas tran out16_15 find v(dout15) at=568n
meas tran out17_0 find v(dout0) at=578n
meas tran out17_1 find v(dout1) at=578n
meas tran out17_2 find v(dout2) at=578n
meas tran out17_3 find v(dout3) at=578n
meas tran out17_4 find v(dout4) at=578n
meas tran out17_5 find v(dout5) at=578n
meas tran out17_6 find v(dout6) at=578n
meas tran out17_7 find v(dout7) at=578n
meas tran out17_8 find v(dout8) at=578n
meas tran out17_9 find v(dout9) at=578n
meas tran out17_10 find v(dout10) at=578n
meas tran out17_11 find v(dout11) at=578n
meas tran out17_12 find v(dout12) at=578n
meas tran out17_13 find v(dout13) at=578n
meas tran out17_14 find v(dout14) at=578n
meas tran out17_15 find v(dout15) at=578n
let wrong_bits = 0
let wrong_bits = wrong_bits + (out0_0 lt half) + (out0_1 lt half) + (out0_2 lt half) + (out0_3 lt half) + (out0_4 gt half) + (out0_5 gt half) + (out0_6 gt half) + (out0_7 gt half) + (out0_8 lt half) + (out0_9 lt half) + (out0_10 lt half) + (out0_11 lt half) + (out0_12 gt half) + (out0_13 gt half) + (out0_14 gt half) + (out0_15 gt half)
let wrong_bits = wrong_bits + (out1_0 lt half) + (out1_1 lt half) + (out1_2 gt half) + (out1_3 gt half) + (out1_4 gt half) + (out1_5 gt half) + (out1_6 lt half) + (out1_7 lt half) + (out1_8 lt half) + (out1_9 lt half) + (out1_10 gt half) + (out1_11 gt half) + (out1_12 gt half) + (out1_13 gt half) + (out1_14 lt half) + (out1_15 lt half)
let wrong_bits = wrong_bits + (out2_0 gt half) + (out2_1 lt half) + (out2_2 gt half) + (out2_3 lt half) + (out2_4 lt half) + (out2_5 gt half) + (out2_6 lt half) + (out2_7 gt half) + (out2_8 gt half) + (out2_9 lt half) + (out2_10 gt half) + (out2_11 lt half) + (out2_12 lt half) + (out2_13 gt half) + (out2_14 lt half) + (out2_15 gt half)
let wrong_bits = wrong_bits + (out3_0 lt half) + (out3_1 lt half) + (out3_2 gt half) + (out3_3 lt half) + (out3_4 gt half) + (out3_5 gt half) + (out3_6 lt half) + (out3_7 gt half) + (out3_8 lt half) + (out3_9 lt half) + (out3_10 gt half) + (out3_11 lt half) + (out3_12 gt half) + (out3_13 gt half) + (out3_14 lt half) + (out3_15 gt half)
let wrong_bits = wrong_bits + (out4_0 gt half) + (out4_1 gt half) + (out4_2 gt half) + (out4_3 lt half) + (out4_4 lt half) + (out4_5 lt half) + (out4_6 lt half) + (out4_7 gt half) + (out4_8 gt half) + (out4_9 gt half) + (out4_10 gt half) + (out4_11 lt half) + (out4_12 lt half) + (out4_13 lt half) + (out4_14 lt half) + (out4_15 gt half)
let wrong_bits = wrong_bits + (out5_0 gt half) + (out5_1 lt half) + (out5_2 lt half) + (out5_3 gt half) + (out5_4 lt half) + (out5_5 gt half) + (out5_6 gt half) + (out5_7 lt half) + (out5_8 gt half) + (out5_9 lt half) + (out5_10 lt half) + (out5_11 gt half) + (out5_12 lt half) + (out5_13 gt half) + (out5_14 gt half) + (out5_15 lt half)
let wrong_bits = wrong_bits + (out6_0 gt half) + (out6_1 lt half) + (out6_2 lt half) + (out6_3 lt half) + (out6_4 lt half) + (out6_5 gt half) + (out6_6 gt half) + (out6_7 gt half) + (out6_8 gt half) + (out6_9 lt half) + (out6_10 lt half) + (out6_11 lt half) + (out6_12 lt half) + (out6_13 gt half) + (out6_14 gt half) + (out6_15 gt half)
let wrong_bits = wrong_bits + (out7_0 lt half) + (out7_1 lt half) + (out7_2 lt half) + (out7_3 lt half) + (out7_4 gt half) + (out7_5 gt half) + (out7_6 gt half) + (out7_7 gt half) + (out7_8 lt half) + (out7_9 lt half) + (out7_10 lt half) + (out7_11 lt half) + (out7_12 gt half) + (out7_13 gt half) + (out7_14 gt half) + (out7_15 gt half)
let wrong_bits = wrong_bits + (out8_0 gt half) + (out8_1 gt half) + (out8_2 lt half) + (out8_3 lt half) + (out8_4 lt half) + (out8_5 lt half) + (out8_6 gt half) + (out8_7 gt half) + (out8_8 gt half) + (out8_9 gt half) + (out8_10 lt half) + (out8_11 lt half) + (out8_12 lt half) + (out8_13 lt half) + (out8_14 gt half) + (out8_15 gt half)
let wrong_bits = wrong_bits + (out9_0 gt half) + (out9_1 lt half) + (out9_2 gt half) + (out9_3 gt half) + (out9_4 lt half) + (out9_5 gt half) + (out9_6 lt half) + (out9_7 lt half) + (out9_8 gt half) + (out9_9 lt half) + (out9_10 gt half) + (out9_11 gt half) + (out9_12 lt half) + (out9_13 gt half) + (out9_14 lt half) + (out9_15 lt half)
let wrong_bits = wrong_bits + (out10_0 gt half) + (out10_1 lt half) + (out10_2 gt half) + (out10_3 gt half) + (out10_4 lt half) + (out10_5 gt half) + (out10_6 lt half) + (out10_7 lt half) + (out10_8 gt half) + (out10_9 lt half) + (out10_10 gt half) + (out10_11 gt half) + (out10_12 lt half) + (out10_13 gt half) + (out10_14 lt half) + (out10_15 lt half)
let wrong_bits = wrong_bits + (out11_0 lt half) + (out11_1 lt half) + (out11_2 gt half) + (out11_3 gt half) + (out11_4 gt half) + (out11_5 gt half) + (out11_6 lt half) + (out11_7 lt half) + (out11_8 lt half) + (out11_9 lt half) + (out11_10 gt half) + (out11_11 gt half) + (out11_12 gt half) + (out11_13 gt half) + (out11_14 lt half) + (out11_15 lt half)
let wrong_bits = wrong_bits + (out12_0 gt half) + (out12_1 gt half) + (out12_2 gt half) + (out12_3 gt half) + (out12_4 lt half) + (out12_5 lt half) + (out12_6 lt half) + (out12_7 lt half) + (out12_8 gt half) + (out12_9 gt half) + (out12_10 gt half) + (out12_11 gt half) + (out12_12 lt half) + (out12_13 lt half) + (out12_14 lt half) + (out12_15 lt half)
let wrong_bits = wrong_bits + (out13_0 lt half) + (out13_1 gt half) + (out13_2 gt half) + (out13_3 gt half) + (out13_4 gt half) + (out13_5 lt half) + (out13_6 lt half) + (out13_7 lt half) + (out13_8 lt half) + (out13_9 gt half) + (out13_10 gt half) + (out13_11 gt half) + (out13_12 gt half) + (out13_13 lt half) + (out13_14 lt half) + (out13_15 lt half)
let wrong_bits = wrong_bits + (out14_0 gt half) + (out14_1 lt half) + (out14_2 lt half) + (out14_3 gt half) + (out14_4 lt half) + (out14_5 gt half) + (out14_6 gt half) + (out14_7 lt half) + (out14_8 gt half) + (out14_9 lt half) + (out14_10 lt half) + (out14_11 gt half) + (out14_12 lt half) + (out14_13 gt half) + (out14_14 gt half) + (out14_15 lt half)
let wrong_bits = wrong_bits + (out15_0 lt half) + (out15_1 lt half) + (out15_2 lt half) + (out15_3 gt half) + (out15_4 gt half) + (out15_5 gt half) + (out15_6 gt half) + (out15_7 lt half) + (out15_8 lt half) + (out15_9 lt half) + (out15_10 lt half) + (out15_11 gt half) + (out15_12 gt half) + (out15_13 gt half) + (out15_14 gt half) + (out15_15 lt half)
let wrong_bits = wrong_bits + (out16_0 gt half) + (out16_1 gt half) + (out16_2 lt half) + (out16_3 gt half) + (out16_4 lt half) + (out16_5 lt half) + (out16_6 gt half) + (out16_7 lt half) + (out16_8 gt half) + (out16_9 gt half) + (out16_10 lt half) + (out16_11 gt half) + (out16_12 lt half) + (out16_13 lt half) + (out16_14 gt half) + (out16_15 lt half)
let wrong_bits = wrong_bits + (out17_0 lt half) + (out17_1 gt half) + (out17_2 lt half) + (out17_3 gt half) + (out17_4 gt half) + (out17_5 lt half) + (out17_6 gt half) + (out17_7 lt half) + (out17_8 lt half) + (out17_9 gt half) + (out17_10 lt half) + (out17_11 gt half) + (out17_12 gt half) + (out17_13 lt half) + (out17_14 gt half) + (out17_15 lt half)
print wrong_bits
.endc
.end
