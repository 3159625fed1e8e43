BAZOT leakage: whole macro in power-down, clock stopped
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
vsource_clk source_clk 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0 140n 0 140.1n {vdd} 145n {vdd} 145.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0 180.1n {vdd} 185n {vdd} 185.1n 0)
xdrive_clk source_clk 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
vsource_ce source_ce 0 pwl(0 0 15n 0 15.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_ce source_ce 0 0 vdrive vdrive ce sky130_fd_sc_hd__buf_2
vsource_we source_we 0 pwl(0 0 15n 0 15.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_we source_we 0 0 vdrive vdrive we sky130_fd_sc_hd__buf_2
vsource_a0 source_a0 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_a0 source_a0 0 0 vdrive vdrive a0 sky130_fd_sc_hd__buf_2
vsource_a1 source_a1 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_a1 source_a1 0 0 vdrive vdrive a1 sky130_fd_sc_hd__buf_2
vsource_a2 source_a2 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_a2 source_a2 0 0 vdrive vdrive a2 sky130_fd_sc_hd__buf_2
vsource_a3 source_a3 0 pwl(0 0 95n 0 95.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_a3 source_a3 0 0 vdrive vdrive a3 sky130_fd_sc_hd__buf_2
vsource_din0 source_din0 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din0 source_din0 0 0 vdrive vdrive din0 sky130_fd_sc_hd__buf_2
vsource_din1 source_din1 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)
xdrive_din1 source_din1 0 0 vdrive vdrive din1 sky130_fd_sc_hd__buf_2
vsource_din2 source_din2 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din2 source_din2 0 0 vdrive vdrive din2 sky130_fd_sc_hd__buf_2
vsource_din3 source_din3 0 pwl(0 0 15n 0 15.1n {vdd} 95n {vdd} 95.1n 0)
xdrive_din3 source_din3 0 0 vdrive vdrive din3 sky130_fd_sc_hd__buf_2
vsource_din4 source_din4 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0)
xdrive_din4 source_din4 0 0 vdrive vdrive din4 sky130_fd_sc_hd__buf_2
vsource_din5 source_din5 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din5 source_din5 0 0 vdrive vdrive din5 sky130_fd_sc_hd__buf_2
vsource_din6 source_din6 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd} 135n {vdd} 135.1n 0)
xdrive_din6 source_din6 0 0 vdrive vdrive din6 sky130_fd_sc_hd__buf_2
vsource_din7 source_din7 0 pwl(0 0 95n 0 95.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din7 source_din7 0 0 vdrive vdrive din7 sky130_fd_sc_hd__buf_2
vsource_din8 source_din8 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din8 source_din8 0 0 vdrive vdrive din8 sky130_fd_sc_hd__buf_2
vsource_din9 source_din9 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)
xdrive_din9 source_din9 0 0 vdrive vdrive din9 sky130_fd_sc_hd__buf_2
vsource_din10 source_din10 0 pwl(0 0 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0 135n 0 135.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din10 source_din10 0 0 vdrive vdrive din10 sky130_fd_sc_hd__buf_2
vsource_din11 source_din11 0 pwl(0 0 15n 0 15.1n {vdd} 95n {vdd} 95.1n 0)
xdrive_din11 source_din11 0 0 vdrive vdrive din11 sky130_fd_sc_hd__buf_2
vsource_din12 source_din12 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0)
xdrive_din12 source_din12 0 0 vdrive vdrive din12 sky130_fd_sc_hd__buf_2
vsource_din13 source_din13 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd} 135n {vdd} 135.1n 0 155n 0 155.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din13 source_din13 0 0 vdrive vdrive din13 sky130_fd_sc_hd__buf_2
vsource_din14 source_din14 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0 95n 0 95.1n {vdd} 135n {vdd} 135.1n 0)
xdrive_din14 source_din14 0 0 vdrive vdrive din14 sky130_fd_sc_hd__buf_2
vsource_din15 source_din15 0 pwl(0 0 95n 0 95.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_din15 source_din15 0 0 vdrive vdrive din15 sky130_fd_sc_hd__buf_2
vsource_sleep source_sleep 0 pwl(0 0 175n 0 175.1n {vdd})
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

* VDDP AND BITLINES TO 0 V IN POWER-DOWN
vsource_empty source_empty 0 pwl(0 0 181n 0 181.1n {vdd} 210n {vdd} 210.1n 0)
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
save v(vpwr) i(vdd)
tran 0.2n 260n
meas tran supply find v(vpwr) at=20n
let half = supply / 2
meas tran current avg i(vdd) from=230n to=260n
let pd_leakage_ua = -current * 1e6
print pd_leakage_ua
.endc
.end
